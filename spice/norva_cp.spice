* norva_cp: the charge pump of NORVA, its defining block (NORVA architecture, section Blocks).
*
* Current-steering pump: an UP pfet source and a DN nfet source, each with a cascode whose gate is driven by a
* gain-boosting OTA with positive bulk feedback (reference "Charge Pump Using Gain-Boosting and Positive Feedback
* Techniques in 180-nm Digital CMOS Process", Section 2.2). The sources are set by flipped-voltage-follower
* nonlinear mirrors (same reference, Section 2.1) whose bias V_b1 is servoed (design review R1): a replica leg must
* carry exactly the reference current, so the output/replica ratio is set by device counts alone. Each side's
* current flows at all times; transmission gates steer it to out or to a dummy node nd that a unity-gain buffer
* holds at v(out), so the cascodes and their boosters never leave their operating point. While only UP or only
* DN is on, the whole Icp passes through nd, so that buffer is class AB (push-pull output, hold cap on nd).
*
*   vdd -- UP legs (gate pg, 0.5x..2x by trim) -- sp -- MP3 (gate gp) -- ap --TG-- out / --TG-- nd
*   vss -- DN legs (gate ng, 0.5x..2x by trim) -- sn -- MN3 (gate gn) -- an --TG-- out / --TG-- nd
*   booster n: pfet pair (sn vs rn) -> gn      booster p: nfet pair (sp vs rp) -> gp
*   servo n: holds rn at vrn (0.2 V) by V_b1n; replica MNR then sinks i_cp (copied) exactly
*   servo p: holds rp at vrp (vdd-0.2 V) by V_b1p; replica MPR then sources what a DN replica sinks
*
* Currents: i_cp 25 uA into an nfet diode, i_ota 20 uA into an nfet diode (NORVA block interfaces, Bias
* currents). Replica 25 uA = 5 units of 5 uA; output = 40 units (200 uA) + binary legs of 8, 16, 32, 64 units
* (t0..t3): 200 uA + 40 uA a code, 200..800 uA. Geometric decode (9.7 % a code) is pending.
* Matching (pending): the UP/DN ratio rests on the replicas XMNR, XMNM, XMPR (5 units, 12.5 um2 each) and on the
* input pairs of the servos and boosters (5 um2 each, about 0.3 % of current a mV); 8 mismatch samples at ss give
* |Iup - Idn| of 1.4-11.5 % (limit 2 %). Needed: about 50x the area in those devices (Pelgrom), not yet drawn here.
*
* Bulk-driven pfets of each booster (XBN7, XBN8, XBP5, XBP6): each in an n-well of its own (wna, wnb, wpa, wpb,
* never vdd), strapped by a short poly resistor to its divider tap (tna, tnb, tpa, tpb). Dividers and common-mode
* sense resistors are res_high_po 0.35 um (linear: no voltage coefficient), same type and width, so k = R2/(R1+R2)
* holds over the res corners:
*   booster n: R1 l=2044, R2 l=362 (2.4 Mohm), k = 0.151;  booster p: R1 l=1873, R2 l=533 (2.4 Mohm), k = 0.222.
* Why not res_xhigh_po (the first cut's): the kit's xhigh model is a behavioural resistor whose value falls with
* the voltage across it, R ~ 1.12 - 0.12*sqrt(1 + (1.3*V/l)^2), and turns negative above about 7 V per um of
* length. A negative resistor supplies current, so the operating point had false solutions with the taps, wells
* and booster outputs at tens to hundreds of volts (tpa 1404 V, gp 17 V at tt from gmin stepping). With linear
* poly no element can hold a node outside the rails, and the pump solves to its one state by ngspice's default
* gmin stepping at tt, ss, ff and in mismatch samples. Cost: 21.6 mm of 0.35 um poly in the eight resistors.
* Bulk-loop gain L (cp bench, main loop opened): n 0.55 / p 0.34 at tt, n 0.49 / p 0.84 at ss (90 C, 1.71 V,
* res high), n 0.55 / p 0.19 at ff (-40 C, 1.89 V); margin 1 - L is 0.45 at tt (target >= 0.35), 0.16 at ss, 0.45
* at ff. L of booster p is not monotonic in k (k 0.151: 0.68 at tt; 0.19: 0.70 at tt): its output common mode moves
* with the taps' DC level (see booster p below). With k and 1 - k swapped, L rises above 1.
* Labelled nodes for the bench: sn sp rn rp gn gnx gp gpx tna tnb tpa tpb wna wnb wpa wpb ng pg vb1n vb1p nd.

.subckt norva_cp vdd vss up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out

*---------------------------------------------------------------------------------------------------------------
* Bias from i_ota (20 uA in): nbias = i_ota node, 5 uA a unit (w=2 l=1: long for matching and ro)
XMDO  i_ota i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* pbias: 5 uA unit pulled from a pfet diode (lvt, l=1, so the pfet sources keep headroom at 1.71 V)
XMPBN pb i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* Cascode biases of the boosters, each from a 5 uA unit into a diode
* vcn (about 0.95 V): gate of the n-booster's nfet cascodes XBN5/6, sources near 0.35 V; long, narrow diode
XMVCNS vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMVCN  vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* vcp2 (about 1.1 V): gate of both boosters' bulk-driven pfets, whose sources sit near vdd - 0.15 V: a replica
* of the p booster's branch: 10 kohm from vdd carrying 15 uA, then a diode at their current density
XRVC vdd vcs vss sky130_fd_pr__res_high_po_0p35 l=9
XMVCP vcp2 vcp2 vcs vcs sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=1
XMVCS vcp2 i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* Reference levels for the sources' drains: vrn = 0.2 V (5 uA in 40 kohm), vrp = vdd - 0.2 V
* vcm = vrn + Vgs of one 5 uA unit of XMNMC: it holds the UP servo's DN-replica drain at vrn
XMRNS  vcm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMNMCD vcm vcm vrn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XRRN   vrn vss vss sky130_fd_pr__res_high_po_0p35 l=39
XRRP   vdd vrp vss sky130_fd_pr__res_high_po_0p35 l=39
XMRPS  vrp i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

*---------------------------------------------------------------------------------------------------------------
* Pump reference: i_cp (25 uA) into an nfet diode; copied (1:1, l=2 for accuracy) to a pfet that sources it into rn
XMDC  i_cp i_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMNC1 pd1 i_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMPD  pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XMPRF rn pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

*---------------------------------------------------------------------------------------------------------------
* DN flipped-voltage-follower mirror (Section 2.1). XM10N in triode at V_DS = V_b1n - Vgs(XM11N), about 0.1 V;
* its gate ng drives the replica and every DN leg, so Iout ~ Iin^2/(2 beta V_DS^2) as in eq. (5)
XM10N xn ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
XM11N ng vb1n xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* I_b 5 uA into ng, I_in 20 uA into xn
XMIBN ng pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMIIN xn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* DN replica: 5 units of the DN leg (25 uA), drain rn held at vrn by the servo
XMNR  rn ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5
* DN servo: pfet-input 5T amplifier (inputs near 0.2 V), 10 uA tail; rn high -> vb1n low -> more current
XMSNT snt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMSNA sna vrn snt snt sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMSNB vb1n rn snt snt sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMSNLA sna sna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMSNLB vb1n sna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* dominant pole of the servo loop: 10.8 pF (6 x 30 x 30 um) puts it well below the pole of ng, which carries
* about 3 pF of leg gates fed by the 5 uA follower; with 0.8 pF the servo and the FVF loop oscillated at 20 MHz
XCSN vb1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

*---------------------------------------------------------------------------------------------------------------
* UP flipped-voltage-follower mirror, the pfet image of the DN one
XM10P xp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XM11P pg vb1p xp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMIBP pg i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMIIP xp i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* UP replica: 5 units of the UP leg, drain rp held at vrp by the servo
XMPR  rp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5
* ... sinking into a second DN replica (5 DN units, gate ng) whose drain rm the cascode XMNMC holds at vrn,
* so the UP replica carries exactly what the DN replica carries
XMNM  rm ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5
XMNMC rp vcm rm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5
* UP servo: nfet-input 5T amplifier (inputs near vdd-0.2 V), 10 uA tail; rp high -> vb1p low -> less current
XMSPT spt i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMSPA spa vrp spt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMSPB vb1p rp spt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMSPLA spa spa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMSPLB vb1p spa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* dominant pole of the UP servo loop, 10.8 pF as XCSN (0.8 pF oscillated at 20 MHz with the FVF loop)
XCSP vb1p vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

*---------------------------------------------------------------------------------------------------------------
* Output legs. Unit: 5 uA at Vov about 0.12 V (nfet w=5 l=0.5; pfet lvt w=5 l=0.5), so the source needs only
* 0.2 V of drain headroom (vrn, vdd - vrp). Base 40 units (200 uA) always on; trim legs 8/16/32/64 units.
XMN1B sn ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
XMN1T0 sn gn0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMN1T1 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XMN1T2 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
XMN1T3 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64
XMP1B sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
XMP1T0 sp gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMP1T1 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XMP1T2 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
XMP1T3 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64

* Trim: t_i high ties leg i's gate to ng (pg) through a transmission gate, low clamps it off.
* Inverters for the complements: minimum devices, static inputs
XTI0N tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTI0P tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XTI1N tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTI1P tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XTI2N tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTI2P tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XTI3N tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTI3P tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* DN leg gates: pass gate (gate current is zero, so 1 um devices suffice) and clamp to vss
XTN0N gn0 t0 ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN0P gn0 tb0 ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN0C gn0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN1N gn1 t1 ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN1P gn1 tb1 ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN1C gn1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN2N gn2 t2 ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN2P gn2 tb2 ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN2C gn2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN3N gn3 t3 ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN3P gn3 tb3 ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTN3C gn3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* UP leg gates: pass gate and clamp to vdd
XTP0N gp0 t0 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP0P gp0 tb0 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP0C gp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP1N gp1 t1 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP1P gp1 tb1 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP1C gp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP2N gp2 t2 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP2P gp2 tb2 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP2C gp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP3N gp3 t3 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP3P gp3 tb3 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XTP3C gp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

*---------------------------------------------------------------------------------------------------------------
* Cascodes, sized for 800 uA with about 0.15 V of Vdsat; the boosters hold their sources at sn = rn, sp = rp
XMN3 an gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
XMP3 ap gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40

* Booster outputs held by 1.8 pF each (30 x 30 um MIM): the steering's edges kick the cascode gates through the
* Cgd of the 200 um cascodes, and a 10 uA booster cannot slew them back within a pulse; without these caps the
* unequal recovery rectified into a drift of sn by 155 mV over 800 ns of pulses and a -21 ps static phase offset
* in the loop. gnx and gpx, the boosters' other outputs, get the same so both sides of each booster match.
XCGN gn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCGNX gnx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCGP vdd gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XCGPX vdd gpx sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* Steering switches: a transmission gate to out and an equal one to nd on each side, so each side's drain sees
* the same gate charge whichever way it steers. UP: pfet 40 um for the top of the window (about 60 ohm at
* out = 1.25 V, ss), nfet 8 um for its bottom. DN: nfet 20 um for the bottom, pfet 10 um for the top.
XSUON out upl ap vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XSUOP out upbl ap vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XSUDN nd upbl ap vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XSUDP nd upl ap vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XSDON out dnl an vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XSDOP out dnbl an vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XSDDN nd dnbl an vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XSDDP nd dnl an vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* Local drivers: each PFD input sees one small inverter (about 10 fF); they drive the 40-60 um switch gates
XIU1N upl upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XIU1P upl upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XIU2N upbl up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XIU2P upbl up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XID1N dnl dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XID1P dnl dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XID2N dnbl dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XID2P dnbl dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

*---------------------------------------------------------------------------------------------------------------
* Booster n (drives gn, the DN cascode gate). Folded cascode after Section 2.2: pfet input pair (its inputs sit
* near 0.2 V), nfet folding sinks, nfet cascodes XBN5/6, and as loads the common-gate pfets XBN7/8 on 15 kohm
* source resistors, bulk-driven, each in its own n-well fed from the OPPOSITE output through a divider of ratio
* k. Kept from the reference: the common-gate pfets with cross-coupled bulk feedback through R1/R2, eq. (6) and
* (9)-(10) (margin 1 - g_mb*k*r_o). Dropped: the FVF-biased split input pairs and the recycling structure (the
* gain needed here is about 100); common mode set by resistive sensing (XRNC1/2) into the folding sinks' gates;
* the common-gate pfets' sources on resistors, not current sources, so their bulk drive is not degenerated by a
* current source's ro (with that, L was 0.01 at any k).
XBNT nts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XBN1 nf1 sn nts nts sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XBN2 nf2 rn nts nts sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* folding sinks, 15 uA each; gates at the output common mode ncm (about 0.86 V: narrow so Vgs is that high)
XBNF1 nf1 ncm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XBNF2 nf2 ncm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XBN5 gn vcn nf1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XBN6 gnx vcn nf2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
* source resistors of the common-gate pfets, 15 kohm (0.15 V at 10 uA): a low source impedance, so the bulk
* drive is degenerated only by 1 + gm*Rs (about 4), not by a current source's ro
XRNT1 vdd nq1 vss sky130_fd_pr__res_high_po_0p35 l=14
XRNT2 vdd nq2 vss sky130_fd_pr__res_high_po_0p35 l=14
* bulk-driven common-gate pfets, 10 uA each (gate at vcp2: Vsg about 0.55 V): well of XBN7 is wnb (from gnx),
* well of XBN8 is wna (from gn)
XBN7 gn vcp2 nq1 wnb sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XBN8 gnx vcp2 nq2 wna sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
* well straps: tap to well, about 3 kohm, no DC drop (a well draws only leakage); the bench breaks the bulk loop
* here (a current between tap and well is a series voltage between them)
XRNSA tna wna vss sky130_fd_pr__res_high_po_0p35 l=2
XRNSB tnb wnb vss sky130_fd_pr__res_high_po_0p35 l=2
* dividers (R1 from the output, R2 to vdd, so the taps sit near the pfets' sources): linear poly, 2.4 Mohm,
* k = 362/2406 = 0.151, set for a bulk-loop gain of about 0.55 at tt and ff -40 C
XRNA1 gn tna vss sky130_fd_pr__res_high_po_0p35 l=2044
XRNA2 tna vdd vss sky130_fd_pr__res_high_po_0p35 l=362
XRNB1 gnx tnb vss sky130_fd_pr__res_high_po_0p35 l=2044
XRNB2 tnb vdd vss sky130_fd_pr__res_high_po_0p35 l=362
* common-mode sense, 3 Mohm each (linear poly): with the 2.4 Mohm dividers, the output node stays high enough
* in impedance for the bulk loop to matter
XRNC1 gn ncm vss sky130_fd_pr__res_high_po_0p35 l=3006
XRNC2 gnx ncm vss sky130_fd_pr__res_high_po_0p35 l=3006

*---------------------------------------------------------------------------------------------------------------
* Booster p (drives gp, the UP cascode gate): nfet input pair (inputs near vdd - 0.2 V) folded into 10 kohm
* resistors, the bulk-driven common-gate pfets XBP5/6 (each in its own n-well, fed from the opposite output),
* and nfet sinks whose gates take the output common mode pcm. Same kept/dropped as booster n.
XBPT pts i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XBP1 pf1 sp pts vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XBP2 pf2 rp pts vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* folding resistors, 10 kohm (0.15 V at 15 uA): the source impedance of the common-gate pfets
XRPF1 vdd pf1 vss sky130_fd_pr__res_high_po_0p35 l=9
XRPF2 vdd pf2 vss sky130_fd_pr__res_high_po_0p35 l=9
* bulk-driven common-gate pfets (gate vcp2, about 1.1 V): well of XBP5 is wpb (from gpx), of XBP6 wpa (from gp)
XBP5 gp vcp2 pf1 wpb sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XBP6 gpx vcp2 pf2 wpa sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* nfet sinks, about 10 uA each, gates at the output common mode pcm: long (l=4) so that Vgs, and with it the
* common mode, sits near 1.06 V, close to where gp must be (about 1.14 V at tt)
XBP9 gp pcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBP10 gpx pcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XRPSA tpa wpa vss sky130_fd_pr__res_high_po_0p35 l=2
XRPSB tpb wpb vss sky130_fd_pr__res_high_po_0p35 l=2
* dividers, linear poly, 2.4 Mohm: k = 533/2406 = 0.222 (bulk-loop gain 0.34 at tt, 0.84 at ss with res high;
* this booster's common-gate pfets are degenerated more by the folding resistors)
XRPA1 gp tpa vss sky130_fd_pr__res_high_po_0p35 l=1873
XRPA2 tpa vdd vss sky130_fd_pr__res_high_po_0p35 l=533
XRPB1 gpx tpb vss sky130_fd_pr__res_high_po_0p35 l=1873
XRPB2 tpb vdd vss sky130_fd_pr__res_high_po_0p35 l=533
* common-mode sense, 3 Mohm each (linear poly)
XRPC1 gp pcm vss sky130_fd_pr__res_high_po_0p35 l=3006
XRPC2 gpx pcm vss sky130_fd_pr__res_high_po_0p35 l=3006

*---------------------------------------------------------------------------------------------------------------
* Dummy-node buffer: nd follows out (unity gain) so the steered-away current sees the same drain voltage.
* With only UP or only DN on, the whole Icp (up to 830 uA) flows through nd, so the buffer is class AB: a
* complementary input (nfet pair for the top of the 0.45..1.25 V window, pfet pair for its bottom) folded into
* cascoded summing branches; the output branch holds a floating class-AB control (XBFFP, XBFFN) between the gates
* of a push-pull pair; Miller caps from nd to both gates; a 2 pF hold cap on nd. out drives gates only.
* Quiescent about 110..150 uA from vdd (output pair about 45 uA). Devices XBF*, internal nodes bf_*.
* -- input pairs: 25 uA tails (5 units); lvt l=0.5 w=8 pairs for gm at 12 uA a side and for headroom
XBFNT bf_tn i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
XBFN1 bf_fa nd bf_tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XBFN2 bf_fb out bf_tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XBFPT bf_tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
XBFP1 bf_ga nd bf_tp bf_tp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XBFP2 bf_gb out bf_tp bf_tp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* -- summing: 30 uA top sources (6 units: above the 25 uA one nfet side can take); pfet cascodes with gate on pb
*    (source node one cascode Vsg above pb, about 0.25 V below vdd); low-voltage cascoded nfet mirror (l=1)
XBFT1 bf_fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XBFT2 bf_fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XBFC1 bf_ha pb bf_fa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFC2 bf_gp pb bf_fb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFD1 bf_ha bf_vcn bf_ga vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFD2 bf_gn bf_vcn bf_gb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFM1 bf_ga bf_ha vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFM2 bf_gb bf_ha vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* -- nfet cascode bias: 5 uA into a w=1 l=2 diode, about 0.87 V, so the mirror drains sit near 0.2 V and the
*    output nfet's gate (about 0.55 V) leaves the cascode XBFD2 in saturation
XBFVNS bf_vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBFVCN bf_vcn bf_vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* -- floating class-AB control in the output branch; wide (8/4 um) so that it passes tens of uA into the far
*    gate when the summing branch is driven hard (a narrow pair left the nfet gate stuck for several ns)
XBFFP bf_gn bf_vfp bf_gp bf_gp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XBFFN bf_gp bf_vfn bf_gn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* -- class-AB stacks, 5 uA each: 10 output replicas plus one floating-device replica; translinear loop sets the
*    output pair's quiescent current near 36/10 x 5 uA (about 45 uA measured at tt)
XBFAPS bf_vfp i_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBFAP1 bf_ap bf_ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
XBFAP2 bf_vfp bf_vfp bf_ap bf_ap sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XBFANS bf_vfn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBFAN2 bf_vfn bf_vfn bf_an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBFAN1 bf_an bf_an vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10
* -- push-pull output (lvt, l=0.35): 180 um pfet / 108 um nfet carry 900 uA with about 0.3 V of gate swing and
*    0.45 V of drain headroom at 1.71 V
XBFOP nd bf_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=36
XBFON nd bf_gn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=36
* -- Miller compensation, about 0.4 pF to each output gate (14 x 14 um): also the fast path that turns the
*    output pair on within the first 100 ps of a current step
XBFCP bf_gp nd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
XBFCN bf_gn nd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
* -- hold cap on nd, about 2 pF (32 x 32 um): takes the charge of a step while the output gates move
XBFCH nd vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

*---------------------------------------------------------------------------------------------------------------
* Calibration preset: pre high powers a 2 x 20 kohm poly ladder and ties out to its 0.5 vdd tap through a
* transmission gate (10 kohm source: tau about 0.5 us on the 47 pF filter). pre low: ladder off, gate off.
XPIN preb pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPIP preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPH lt preb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XRL1 lt tap vss sky130_fd_pr__res_high_po_0p35 l=19
XRL2 tap lb vss sky130_fd_pr__res_high_po_0p35 l=19
XPF lb pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPTN out pre tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPTP out preb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

.ends norva_cp
