* norva_pfd: tri-state phase-frequency detector (NORVA architecture, section Blocks; design review R9).
* Two resettable flip-flops of the project's own transistors (D tied high, no kit standard cells), a symmetric
* NAND of the two set states, a NAND with the enable that drives rst, and the rstb inverter. The overlap pulse
* (up and dn both high) is the loop qb falls (set) -> q -> n -> rst -> rstb -> qb rises (reset), plus the
* difference of the output path's two edges: 178 ps at tt, 232 ps at ss (1.71 V, 90 C), 139 ps at ff
* (1.89 V, -40 C), inside 120-250 ps and above 1.5x the pump's ~50 ps turn-on, so there is no dead zone.
* The loop's own gates are the reset delay: no extra delay chain is needed at these sizes.
* Flip-flop, per input (clk = ref or fb):
*   m  (master): pulled high while clk is low and rst is low (armed), pulled low by rst; weak keeper.
*   qb (slave, active low): pulled low when clk rises with m high (set), pulled high by rstb; weak keeper.
*   m falls with rstb, and rstb stays low about four gate delays more, so the slave cannot set again while
*   clk is still high.
* Outputs: qb -> split inverter o (= not qb); up = o through an always-on transmission gate, a predriver and
* the output inverter; upb = o through an inverter, a predriver and the output inverter. A weak cross-coupled
* pair across the two predriver outputs holds the pair's skew within 5 ps over the corners.
* en low holds rst high: both flip-flops reset, up and dn low, upb and dnb high.
* Ports: vdd vss ref fb en up upb dn dnb (NORVA block interfaces, section Signals).
.subckt norva_pfd vdd vss ref fb en up upb dn dnb

* ---------------- flip-flop for ref (UP side) ----------------
* master arm: two series 1 um pfets charge m within the 4 ns low half of the clock, past the keeper
XMU1 mu1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMU2 mu rst mu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* master reset: 1 um nfet; m falls as rstb falls, long before rstb ends, so the slave cannot set again
XMU3 mu rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* master keeper: minimum inverter and a 1.5 um-long feedback inverter, weak enough for either pull to override
XMU4 mub mu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMU5 mub mu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMU6 mu mub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMU7 mu mub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* slave set: two stacked 2 um nfets pull qb low at the clock edge (clock-to-output, the same on both sides)
XMU8 qbu ref un1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMU9 un1 mu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* slave reset: 3 um pfet raises qb when rstb falls, the last stage of the reset loop
XMU10 qbu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* q inverter: 1 / 1.2 um drive the AND input; with the 0.5 um-long feedback inverter it is the slave keeper,
* holding qb while the clock is low and m high
XMU11 qu qbu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMU12 qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMU13 qbu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMU14 qbu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* output split inverter: o = not qb; drives both branches and loads the reset loop (qb) little
XMU15 ou qbu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMU16 ou qbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* up branch: always-on transmission gate, sized for the delay of the upb branch inverter; split at a light load,
* so both delays, and their spread over the corners, stay small (skew <= 5 ps)
XMU17 xu vdd ou vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMU18 xu vss ou vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1
* upb branch: inverter into the same predriver as the gate; pfet wider to match the gate on both edges
XMU19 yu ou vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
XMU20 yu ou vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
* predrivers: 1.6 / 4 um, fanout about 3 into the output inverters; the same in both branches
XMU21 xu2 xu vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMU22 xu2 xu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMU23 yu2 yu vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMU24 yu2 yu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* cross-coupled pair across the predriver outputs: 0.7 / 1.2 um, pulls the two branches' crossings together,
* halving the skew spread over the corners
XMUC1 yu2 xu2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
XMUC2 yu2 xu2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMUC3 xu2 yu2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
XMUC4 xu2 yu2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* output inverters: 5 / 11 um for 10-90 % edges under 60 ps into the pump switch gates (~20 fF) at ss
XMU25 up xu2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMU26 up xu2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=1
XMU27 upb yu2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMU28 upb yu2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=1

* ---------------- flip-flop for fb (DN side): the UP side copied device for device ----------------
* as the UP side: master arm
XMD1 md1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMD2 md rst md1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* as the UP side: master reset
XMD3 md rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* as the UP side: master keeper
XMD4 mdb md vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMD5 mdb md vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMD6 md mdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMD7 md mdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* as the UP side: slave set
XMD8 qbd fb dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMD9 dn1 md vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* as the UP side: slave reset
XMD10 qbd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* as the UP side: q inverter
XMD11 qd qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMD12 qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMD13 qbd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMD14 qbd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* as the UP side: output split inverter
XMD15 od qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMD16 od qbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* as the UP side: dn branch
XMD17 xd vdd od vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMD18 xd vss od vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1
* as the UP side: dnb branch
XMD19 yd od vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
XMD20 yd od vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
* as the UP side: predrivers
XMD21 xd2 xd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMD22 xd2 xd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMD23 yd2 yd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMD24 yd2 yd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* as the UP side: cross-coupled pair across the predriver outputs
XMDC1 yd2 xd2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
XMDC2 yd2 xd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMDC3 xd2 yd2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
XMDC4 xd2 yd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* as the UP side: output inverters
XMD25 dn xd2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMD26 dn xd2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=1
XMD27 dnb yd2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMD28 dnb yd2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=1

* ---------------- AND, enable and reset delay ----------------
* n = not(qu and qd): NAND of the two set states, on the buffered q nodes, so that its state-dependent input load
* stays off qb, which times the outputs (on qb it made the later edge up to 10 ps slower than the earlier one)
* pull-up: 1.2 um pfets; pull-down: two swapped stacks of 1 um nfets, so qu and qd see the same load and delay
XMA1 n qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMA2 n qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XMA3 n qu na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMA4 na1 qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMA5 n qd na2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMA6 na2 qu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* rst = not(n and en): high while both flip-flops are set, or while en is low
* rst NAND: 1 / 2.5 um drive the two master resets, the two arm pfets and the rstb inverter (about 12 fF);
* its delay is part of the overlap pulse
XMA7 rst n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1
XMA8 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1
XMA9 rst n na3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMA10 na3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* rstb inverter: 2 / 4 um drive the two slave reset pfets
XMR1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMR2 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
.ends norva_pfd
