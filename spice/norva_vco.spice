* norva_vco: the LC oscillator (NORVA architecture, section Blocks, norva_vco; design review R4, R6).
* Complementary cross-coupled pair on the tank tp/tn, pfet tail mirrored x40 from the i_vco diode, the tail gate
* filtered by a poly resistor and a MIM capacitor. Tuning: three slices of hvt MOS varactors (gate on the tank side,
* n-well on vctrl) whose C-V transitions are staggered along the 0.45-1.25 V control window (slice A on the tank's
* own common mode, slices B and C AC-coupled through MIM caps to gates biased from a poly ladder), so that Kvco stays
* near 130 MHz/V over the window. Coarse tuning: binary 4-bit bank of differential MIM pairs with nfet switches;
* a high bit switches its capacitors in (lower frequency), bit i weighs 2^i units.
* The coil (norva_coil, 1.5 nH differential) sits outside this cell, across tp/tn.
*
* Ports: vdd vss vctrl b0 b1 b2 b3 i_vco tp tn
*   i_vco: the bias block sinks 100 uA from the pfet diode here; tail = 40 x the diode. The tail sits at the edge
*   of triode (Vsd ~0.25 V), so it carries 2.6-3.1 mA at tt (1.9-2.3 mA at ss, 3.4-3.9 mA at ff), not 4 mA;
*   that keeps the block under 4 mA at ff 90 C while the swing stays >= 0.87 V at ss.
*
.subckt norva_vco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn

* ---- tail bias
* diode: unit of the x40 tail mirror; lvt because the kit's standard pfet needs |Vgs| ~1.5 V here, which
* leaves no headroom at 1.71 V; L 0.35 (lvt minimum) and W 10 set Vsg ~0.66 V at 100 uA, so the tail's
* overdrive (~0.25 V) fits under the ~0.3 V left to it above the pfet pair
XMd i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* filter resistor: ~130 kOhm (xhigh poly, 50 squares) with 2.1 pF gives a 0.6 MHz pole on the tail gate, so
* bias and mirror noise above the loop bandwidth does not reach the tail
XRf i_vco ng vdd sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* filter capacitor: 2 pF (4 x 16x16 um MIM) from the tail gate to vdd, the tail's source
XCf ng vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
* tail: 40 copies of the diode; same W and L as the diode so the ratio holds in saturation
XMt ts ng vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40

* ---- complementary cross-coupled pair
* The pair's capacitance is about a fifth of the tank's and sets most of the frequency's temperature drift
* (its share of inversion over the cycle grows as Vth falls), so the pair is as small as the swing allows.
* pfet pair: lvt (headroom); W 80 (16 x 5) carries ~1.4 mA each at Vsg ~0.75 V; a wider pair (W 120) gave
* 1.5x the drift; L 0.35, the lvt minimum and twice the core minimum, for lower flicker; body on its own well (ts)
XMp1 tp tn ts ts sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XMp2 tn tp ts ts sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
* nfet pair: lvt W 32 (8 x 4), sized with the pfets for a tank common mode near 0.75-0.8 V; L 0.35
XMn1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMn2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* ---- fixed tank capacitance
* differential MIM (~0.37 pF): fills the tank to ~2.1 pF a side (1.05 pF differential with the coil's 1.5 nH
* resonates at 4.0 GHz), placing the 16 bands' span around 4 GHz at tt
XCx tp tn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 m=1

* ---- varactors: hvt, w 1 l 0.18: Q 20-30 at 4 GHz over the curve, where the model's default w 5 l 0.5 gives 2-6
* (its poly and n-well resistance grow with w/l and l); hvt for its wider C-V transition. Gate-to-well C-V midpoint
* ~0.2 V, so each slice centres at vctrl ~ (its gate's DC level) - 0.2 V. Sizes and taps set Kvco flat to about
* +-9 % over 0.45-1.25 V in the band that holds 4 GHz: the outer slices are the larger, since the middle of the
* window gets the tails of both neighbours.
* slice A: gates on the tank (common mode ~0.75 V in oscillation): centre near vctrl 0.55 V; 100 units a side
XVa1 tp vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=100
XVa2 tn vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=100
* slice B: gates AC-coupled and biased at vbb (~1.1 V): centre near vctrl 0.9 V; 50 units a side (~120 fF at
* most) behind 0.5 pF (16 x 16 um MIM), so the coupling keeps ~80 % of the slice's swing
XCb1 tp gb1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XCb2 tn gb2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XVb1 gb1 vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=50
XVb2 gb2 vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=50
* gate bias resistors: xhigh poly, 50 squares (~130 kOhm), far above the slice's ~400 Ohm reactance at 4 GHz
XRb1 gb1 vbb vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XRb2 gb2 vbb vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* slice C: as B, biased at vbc (~1.65 V): centre near the window's top; 140 units a side (~340 fF at most)
* behind the same 0.5 pF, which halves the slice's reach and also its swing, keeping its curve steep at 1.25 V
XCc1 tp gc1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XCc2 tn gc2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XVc1 gc1 vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=140
XVc2 gc2 vctrl vss sky130_fd_pr__cap_var_hvt w=1 l=0.18 m=140
XRc1 gc1 vbc vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XRc2 gc2 vbc vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* bias ladder vdd - vbc - vbb - vss, xhigh poly of one width, lengths 3 : 11 : 22 um, so the taps sit at fixed
* fractions of vdd (vbc ~0.92 vdd, vbb ~0.61 vdd); ~100 squares in all (~265 kOhm), ~7 uA
XRl1 vdd vbc vss sky130_fd_pr__res_xhigh_po_0p35 l=3
XRl2 vbc vbb vss sky130_fd_pr__res_xhigh_po_0p35 l=11
XRl3 vbb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=22
* tap decoupling: 0.5 pF each holds the taps against the slices' second-harmonic common mode
XCdb vbb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XCdc vbc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* ---- 4-bit bank: unit = a pair of 58 fF MIMs (5.25 x 5.25 um) across a 10 um nfet switch; bit i = 2^i units
* unit step: 58 fF in series with 58 fF = 29 fF differential, less the off state, ~46 MHz at 4 GHz; switch Ron
* ~45 Ohm keeps the unit's Q near 30 when on; off nodes pulled to vdd through 130 kOhm, so the switch junctions
* sit reverse-biased (low off capacitance); the off nodes then swing to about vdd + 0.5 V at the peak.
* Gate drive: bN -> inverter -> bbN (to the pull resistors) -> inverter -> biN (switch gates); minimum inverters,
* since the gates only hold a static level.
XI0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XI0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XJ0n bi0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XJ0p bi0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XC0p tp sp0 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1
XC0n tn sn0 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1
XS0 sp0 bi0 sn0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XR0p sp0 bb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XR0n sn0 bb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

XI1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XI1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XJ1n bi1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XJ1p bi1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XC1p tp sp1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
XC1n tn sn1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
XS1 sp1 bi1 sn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XR1p sp1 bb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XR1n sn1 bb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

XI2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XI2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XJ2n bi2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XJ2p bi2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XC2p tp sp2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
XC2n tn sn2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
XS2 sp2 bi2 sn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XR2p sp2 bb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XR2n sn2 bb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

XI3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XI3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XJ3n bi3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XJ3p bi3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XC3p tp sp3 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
XC3n tn sn3 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
XS3 sp3 bi3 sn3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XR3p sp3 bb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XR3n sn3 bb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

.ends norva_vco
