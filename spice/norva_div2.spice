* norva_div2: CML master-slave divide-by-2, then a CML-to-CMOS converter (NORVA architecture, section Blocks,
* norva_div2; design review R8; NORVA block interfaces, sections Bias currents and Signals).
*   inp/inn: the tank (norva_vco tp/tn), 3.5-4.6 GHz, >= 0.4 V peak a side around about vdd/2. Each side is
*            AC-coupled through a MIM cap and biased at 0.64*vdd by a poly divider: the kit nfet needs about
*            0.9 V of Vgs at 50 uA/um, and a clock pair at the tank's 0.9 V would leave its tail no headroom.
*   i_div:   50 uA sourced by norva_bias into the nfet diode here; each latch tail mirrors it x6 (300 uA).
*   o:       rail-to-rail 2 GHz CMOS clock for norva_div16's first TSPC stage (10-15 fF).
* Latch: clock pair steers the tail to the track pair (D in) or the cross-coupled hold pair; poly loads.
* Swing a side = 300 uA * 1.67 kohm = 0.5 V, enough to switch the next latch's W=6 track pair fully.
* Converter: each slave output drives a MIM cap into an inverter that a poly feedback resistor biases at its own
* trip point, so the 2 GHz output's duty cycle follows the latch's crossings, not a threshold; two more
* inverters drive o. The complementary side carries an equal converter input stage as a dummy, so both slave
* outputs see the same load.
.subckt norva_div2 vdd vss inp inn i_div o

* ---- bias ----
* diode for i_div: W/L = 8/0.5 sits near threshold at 50 uA (Vgs about 0.77 V, Vov about 0.1 V), so the tails
* saturate with 0.15 V across them; L=0.5 for mirror accuracy against the tail's swinging drain
XMB i_div i_div vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* filter on the mirror gate line: about 0.5 pF against the diode's 1/gm (about 1.5 kohm) keeps the tails' 2*fin
* drain ripple off the gate line (corner near 100 MHz)
XCB i_div vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* clock common mode 0.64*vdd (1.15 V at 1.8 V): at the clock crossing each clock nfet carries 50 uA/um at about
* 0.92 V of Vgs, leaving the tail about 0.2 V; 26 k + 46 k of xhigh poly draws 25 uA
XRB1 vdd ncm vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
XRB2 ncm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.0
* decoupling of the bias point: the two sides' kicks cancel; this holds what is left (0.5 pF)
XCCM ncm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* ---- input coupling ----
* 7 x 7 um MIM (about 100 fF): ten times the two clock gates it drives, so under 10 % of the tank swing is
* lost and the tank sees about 8 fF a side (7.6 fF at the tt operating point)
XCIP inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCIN inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
* 20 kohm bias resistors: with 110 fF the high-pass corner is near 70 MHz, far below 3.5 GHz
XRIP ckp ncm vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XRIN ckn ncm vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
* wire load (estimate)
CWCP ckp vss 1f
* wire load (estimate)
CWCN ckn vss 1f

* ---- master latch: tracks while ckp is high; D = slave output, inverted ----
* tail: x6 of the diode, 300 uA: the least current that gives a 0.5 V swing with the load RC (about 40 ps)
* under half of the 109 ps half-cycle at 4.6 GHz
XMTM tm i_div vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
* clock pair: W=3 switches 300 uA fully with 0.7 V differential drive (Vov about 0.4 V at 100 uA/um); small
* for the tank's load (two of these gates, about 11 fF, hang on each input)
XMCM1 stm ckp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMCM2 shm ckn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* track pair: W=6 (50 uA/um, Vov about 0.25 V) steers all of 300 uA with the 0.5 V swing of the slave
XMDM1 qmn qsn stm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMDM2 qmp qsp stm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
* hold pair: W=4 gives gm*R about 1.7 at 150 uA a side, a regenerative loop gain above one
XMHM1 qmn qmp shm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMHM2 qmp qmn shm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* loads: 281 + 230*6.0 = 1.67 kohm, 0.5 V swing at 300 uA; 1.41 um wide for matching and the 150 uA mean
XRMP vdd qmp vss sky130_fd_pr__res_high_po_1p41 l=6.0
XRMN vdd qmn vss sky130_fd_pr__res_high_po_1p41 l=6.0
* wire load (estimate)
CWMP qmp vss 2f
* wire load (estimate)
CWMN qmn vss 2f

* ---- slave latch: tracks while ckn is high; D = master output ----
* tail, clock, track, hold and loads: the master's sizes, for equal delay in both half-cycles
XMTS ts i_div vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
XMCS1 sts ckn ts vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMCS2 shs ckp ts vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMDS1 qsn qmp sts vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMDS2 qsp qmn sts vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMHS1 qsn qsp shs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMHS2 qsp qsn shs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XRSP vdd qsp vss sky130_fd_pr__res_high_po_1p41 l=6.0
XRSN vdd qsn vss sky130_fd_pr__res_high_po_1p41 l=6.0
* wire load (estimate)
CWSP qsp vss 2f
* wire load (estimate)
CWSN qsn vss 2f

* ---- CML-to-CMOS converter, used side (qsp) ----
* 4.5 x 4.5 um MIM (about 40 fF): several times inv1's input, so the inverter sees most of the 0.5 V swing
XCC1 qsp a1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=1
* 50 kohm xhigh poly feedback: biases a1 at inv1's trip point; with 40 fF the corner is near 80 MHz and the
* bias settles within about 10 ns of start-up
XRF1 y1 a1 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75
* inv1: 1.68/3.36 idles at its trip point (about 45 uA of crossover current); half that size left y1's edges
* slow enough that inv2's threshold moved the duty cycle to 52.6 % at ss; at this size it stays within 50 +- 1 %
XMN1 y1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=1
XMP1 y1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 m=1
* inv2: fanout about 2 from inv1; pfet twice the nfet for equal rise and fall
XMN2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1
XMP2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* inv3: drives o (norva_div16's clock input, about 15 fF, plus wiring) with edges near 30 ps
XMN3 o y2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMP3 o y2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
* wire load (estimate)
CWO o vss 3f

* ---- dummy converter input on qsn: the same cap, resistor, inv1 and inv2 gate load as the used side ----
XCC2 qsn a2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=1
XRF2 yd a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75
XMN1D yd a2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=1
XMP1D yd a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 m=1
XMN2D ydd yd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1
XMP2D ydd yd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
.ends norva_div2
