* norva_bias: the NORVA bias block (NORVA architecture, section Blocks; design review R1; NORVA block
* interfaces, section Bias currents).
* A beta-multiplier (constant-gm) core: M1 (1x) and M2 (4x) nfets with RB in M2's source, M3/M4 pfet mirror on
* top; I = 2/(beta1*RB^2)*(1 - 1/sqrt(4))^2, 20 uA in each branch at tt. The core's gates n1 (nfet) and n2 (pfet)
* feed every output through mirrors of one 5 uA unit:
*   i_vco sinks 100 uA (nfet, 20 units) into the oscillator's pfet diode (a pfet_01v8 diode sits near
*   vdd - 1.25 V);
*   i_div, i_buf source 50 uA (pfet, 10 units), i_ota sources 20 uA (pfet, 4 units) into nfet diodes;
*   i_cp sources (vdd/9)/R_twin, 25 uA at tt: a poly divider makes vdd/9, a pfet-input amplifier forces it on
*   R_twin through an lvt nfet follower, and a pfet mirror copies the follower's current out (V/R reference,
*   not from the core, so Icp*R follows vdd only).
* Start-up: a weak pfet (gate on pd) pulls node st high while the core is off; st turns on MST, which pulls the
* pfet gates n2 down; once current flows, MSS (gate n1) pulls st to vss and MST is off for good.
* pd high: n1 to vss, n2 and the i_cp mirror gate to vdd, the amplifier's output to vss, the start-up held off,
* the divider opened; every output and every branch carries only leakage.
.subckt norva_bias vdd vss pd i_vco i_div i_buf i_ota i_cp

* ---- pd inverter (pdb low while powered down)
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* pd inverter pull-up: a logic gate, minimum length, 2x the nfet for a balanced threshold
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* pd inverter pull-down: minimum logic device

* ---- beta-multiplier core: 20 uA a branch (four 5 uA units); 20 rather than 10 uA charges the outputs'
* 25 pF of gates faster (settling 1.75 us instead of 2.0 us at ss 90 C) for 36 uW more
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* M1: nfet diode, 4 units of w/l 8/4 (overdrive about 0.15 V at 5 uA a unit); l=4 for output resistance (the
* core's current moves 13 %/V with vdd at l=4, 20 %/V at l=2) and matching with the i_vco mirror
XM2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
* M2: K = 4 times M1 (16 units): (1 - 1/sqrt(K))^2 = 0.25 sets the core current with RB
XRB nr vss vss sky130_fd_pr__res_high_po_1p41 l=13.5
* RB: sets I = 0.5/(beta1*RB^2), 20 uA at tt (about 3.4 kohm); same poly type and width as R_twin
XM3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
* M3: pfet mirror into M1, 4 units of w/l 12/4 (overdrive about 0.2 V at 5 uA); l=4 as the outputs
XM4 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
* M4: pfet diode of the M2 branch, the reference of every pfet output; equal to M3

* ---- start-up
XMSU st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
* MSU: weak pull-up (0.5 uA at 1.8 V, tt), off while pd is high; l=20 keeps its standing current small
XMSS st n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* MSS: one core unit on n1; it can sink 5 uA once the core runs, ten times what MSU gives, so st sits near
* vss (9 mV)
XMST n2 st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
* MST: pulls the pfet gates down while st is high; w/l 0.42/4 limits the kick to about 15 uA (w/l 1/1 gave
* 160 uA and a 4x overshoot on every output)
XMSP st pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* MSP: holds st low in power-down so the start-up stays off; minimum switch

* ---- power-down switches
XSN1 n1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* SN1: ties the nfet gates n1 to vss in power-down (i_vco off); small switch, it only holds a gate node
XSP2 n2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* SP2: ties the pfet gates n2 to vdd in power-down (pfet outputs and the amplifier's tail off)

* ---- outputs from the core (5 uA units, l=4 as the core for matching and output resistance; not cascoded: the
* users' diodes move 0.5-0.8 V, and a pfet_01v8 diode on i_vco leaves only about 0.5 V at 1.71 V)
XOV i_vco n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20
* OV: i_vco sinks 100 uA, 20 units of M1's 5 uA; saturated down to about 0.2 V on its drain (the user's pfet
* diode puts it near vdd - 1.25 V)
XOD i_div n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10
* OD: i_div sources 50 uA, 10 units of M4's 5 uA
XOB i_buf n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10
* OB: i_buf sources 50 uA, 10 units
XOO i_ota n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
* OO: i_ota sources 20 uA, 4 units

* ---- i_cp: (vdd/9) forced on R_twin, then mirrored out
XSD dtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* SD: opens the divider in power-down; it drops 2.3 mV at tt, 0.13 % of vdd
XRD1 dtop d1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* RD1..RD9: nine equal units (147 kohm each at tt, 1.3 Mohm in all, 1.35 uA): xhigh poly for a small standing
* current; equal units in one string give 1/9 at every corner
XRD2 d1 d2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD3 d2 d3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD4 d3 d4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD5 d4 d5 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD6 d5 d6 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD7 d6 d7 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD8 d7 vref vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRD9 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
* CF: 2 pF with the divider's 131 kohm puts a pole near 0.6 MHz on the divider's noise
XRT x vss vss sky130_fd_pr__res_high_po_1p41 l=33.5
* R_twin: the loop filter's R exactly (high_po, w 1.41, l 33.5, 8.0 kohm at tt), drawn in the same orientation,
* so (vdd/9)/R_twin tracks the filter's R over every res corner and temperature
XAT na n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* AT: amplifier tail, one 5 uA core unit
XAA nda vref na vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* AA, AB: pfet input pair, since the inputs sit at vdd/9 = 0.2 V; 8/4 for a random offset near 1 mV
* (1 mV is 0.5 % of Icp)
XAB g x na vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XLA nda nda vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* LA, LB: nfet mirror load; l=4 for gain and matching, w/l 1/2 so that nda sits near the follower's gate
* (small systematic offset)
XLB g nda vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XCC g vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
* CC: 1 pF on the amplifier's output, the loop's dominant pole (the follower's source pole is far above)
XF ncp g x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
* F: lvt follower, wide so that its gate sits near 0.2 V + Vt(lvt), inside the amplifier's output range
XCD ncp ncp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
* CD: pfet diode of the V/R leg, 8 units of w/l 8/4 (3.1 uA each, overdrive about 0.2 V, so the follower keeps
* its drain-source headroom at 1.71 V); l=4 so the output's larger drain voltage moves it little
XCO i_cp ncp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
* CO: i_cp output, equal to CD (1:1, 25 uA at tt)
XSG g pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* SG: holds the follower off in power-down
XSC ncp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* SC: ties the i_cp mirror's gates to vdd in power-down
.ends norva_bias
