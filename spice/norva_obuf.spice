* norva_obuf: the 4 GHz output buffer (NORVA architecture, section Blocks; design review R8).
* A CML isolation stage on the tank (AC-coupled nfet pair, poly loads, nfet tail mirrored from i_buf), then for
* each phase a CML-to-CMOS converter (MIM coupling into an inverter whose input bias comes from a duty loop) and
* three CMOS stages of fanout <= 2 sized at ss. ckp is in phase with inp, ckn with inn; each drives a
* sky130_fd_sc_hd__clkinv_4 and 20 fF of wire (about 34 fF with the inverter's gate and its Miller share).
* Duty loop, one a phase: a two-pole RC filter takes the output's average, an OTA integrates its difference from
* vdd/2 on a MIM capacitor, and that voltage biases the converter's input through its bias resistor: a higher bias
* gives a longer high time at the output (four inversions), so a high average lowers the bias.
* Bias: i_buf sources 50 uA into the nfet diode here (NORVA interfaces, section Bias currents); the CML tail and
* the OTA tails mirror it.
* en high runs the buffer; en low turns the tail and the OTAs off and pulls the converters' bias to vss, so ckp and
* ckn sit low with no current in the CMOS stages (the two poly dividers keep about 9 uA).

* norva_obuf_phase: converter, CMOS stages and duty loop of one phase.
* c: the CML output; b: the loop's bias node; vref: vdd/2; nb: the i_buf mirror's gate; enb: not en.
.subckt norva_obuf_phase vdd vss c vref nb enb out
* coupling: 7 x 7 um MIM, about 100 fF against about 12 fF at the inverter (with Miller): 89 % arrives; drawn,
* the bottom plate goes to the inverter side
XCc c x1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
* bias resistor: high poly 0.35 x 10.8 um, about 10 kohm: with 100 fF the high-pass corner is near 160 MHz, a
* pole of the duty loop far above its 5-20 MHz crossover, and still far below 4 GHz
XRb b x1 vss sky130_fd_pr__res_high_po_0p35 l=10.8
* first inverter: 2/4 um; its input swings only about +-0.4 V around the bias, so it drives an equal stage
* (fanout 1) to keep its edges short at ss
XM1p y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM1n y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* second stage: 2/4 um, fanout 1 from the first (see above)
XM2p y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM2n y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* third stage: 3/6 um, fanout 1.5
XM3p y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XM3n y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* output stage: 6/12 um (about 27 fF of gate), fanout 2 from the third and about 1.3 into the 34 fF load
XM4p out y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XM4n out y3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* -- duty loop
* average: two RC sections of about 23 kohm (xhigh 0.35 x 4 um) and 25 fF (3.5 x 3.5 um MIM), poles near
* 280 MHz: the 4 GHz ripple at the OTA falls to about 10 mV, and the loop's phase loses about 8 degrees
XRs1 out s1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XCs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XRs2 s1 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XCs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
* OTA pair: lvt 2 / 0.5 um, in weak inversion at about 0.65 uA each (gm near 18 uS) with its common mode at
* vdd/2; lvt leaves the tail about 0.4 V. vref on the diode side, the average on the output side: a high
* average pulls b down
XMo1 od vref ot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMo2 b s2 ot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* mirror load: 1 / 1 um, long for output resistance (the OTA's gain near 40 leaves about 0.1 % of duty error)
XMo3 od od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMo4 b od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* tail: 0.42 / 2 um against the 4 / 0.5 um diode, W/L 1/38 of it: about 1.3 uA
XMo5 ot nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* integrator: 22.4 x 22.4 um MIM, about 1 pF: gm/C with the path's duty gain (about 2 V/V at tt, up to about
* 8 V/V at ss and 4.35 GHz) puts the crossover between 5 and 20 MHz, below the 160 and 280 MHz poles of the bias
* resistor and the average; the loop settles in about 150 ns
XCi b vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
* off: with en low it holds b at vss, so the first inverter's output is high and out is low
XMoff b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends norva_obuf_phase

.subckt norva_obuf vdd vss inp inn i_buf en ckp ckn

* ---- enable: enb = not en, for the tail pull-down and the bias pull-downs
* smallest devices: they drive two gates and move only when en changes
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- tail bias: 50 uA diode, mirrored x16 into the CML tail (0.8 mA)
* diode: 4 um / 0.5 um keeps Vov near 0.2 V at 50 uA, so the tail stays saturated with about 0.25 V across it
XMdio i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* tail: 16 copies of the diode for 0.8 mA, which gives 0.88 V single-ended swing on 1.1 kohm
XMtail ntail i_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* pull-down: with en low it holds the mirrors' gate at vss (CML tail and OTA tails off); i_buf then flows into it
XMtoff i_buf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---- input coupling: the tank's 0.9 V common mode is too low for an nfet pair over a tail (nfet_01v8 needs
* about 0.95 V of Vgs for 0.4 mA in 8 um), so each side is AC-coupled and re-biased near 0.7*vdd (1.26 V)
* divider: xhigh poly 0.35 um, 25 + 60 um (about 140 + 340 kohm), 4 uA from vdd, sets vbi = 0.7*vdd
XRd1 vdd vbi vss sky130_fd_pr__res_xhigh_po_0p35 l=25
XRd2 vbi vss vss sky130_fd_pr__res_xhigh_po_0p35 l=60
* decoupling of vbi: 100 fF so that the 8 GHz common-mode kick of the gates does not move it
XCbi vbi vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
* coupling: 5.5 x 5.5 um MIM (about 60 fF) against about 17 fF at the gate (Cgs and the Miller share of Cgd at
* the stage's gain near 3.5): 78 % of the swing reaches the pair (0.62 V differential peak, still a full
* switch), and the tank sees about 13.5 fF a side, under its 15 fF; drawn, the bottom plate goes to the gate
* side, away from the tank
XCip inp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 m=1
XCin inn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 m=1
* bias resistors: xhigh poly 0.35 x 10 um (about 57 kohm); with 60 fF the high-pass corner is near 45 MHz
XRgp vbi gp vss sky130_fd_pr__res_xhigh_po_0p35 l=10
XRgn vbi gn vss sky130_fd_pr__res_xhigh_po_0p35 l=10
* wire load (estimate): the coupling caps' bottom plates (metal3 over substrate, 30 um2) and the gate wiring
Cwgp gp vss 3f
* wire load (estimate)
Cwgn gn vss 3f

* ---- CML isolation stage
* pair: 8 um / 0.15 um needs about 0.95 V of Vgs at 0.4 mA, leaving about 0.3 V on the tail at 1.26 V common
* mode, and switches fully with the 0.62 V of differential peak at the gates
XM1 cn gp ntail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XM2 cp gn ntail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* loads: 1.1 kohm (281 + 230 ohm/um x 3.56 um) for 0.88 V swing at 0.8 mA, so that the first inverters see
* about +-0.4 V and keep their speed at ss; with about 20 fF on each output the pole sits near 7 GHz; at the
* peaks the on device enters triode, which only flattens the low level alike on both sides
XRl1 vdd cn vss sky130_fd_pr__res_high_po_1p41 l=3.56
XRl2 vdd cp vss sky130_fd_pr__res_high_po_1p41 l=3.56

* ---- duty reference: vdd/2 from two equal xhigh poly resistors (0.35 x 35 um, about 200 kohm each, 4.5 uA)
XRr1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=35
XRr2 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=35
* decoupling of vref: 100 fF against the OTAs' gate kicks
XCr vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1

* ---- the two phases (norva_obuf_phase above); four inversions each, so ckp comes from cp (in phase with inp)
XPp vdd vss cp vref i_buf enb ckp norva_obuf_phase
XPn vdd vss cn vref i_buf enb ckn norva_obuf_phase
.ends norva_obuf
