*------------------------------------------------------------------------------
* norva_pfd.spice: tri-state phase-frequency detector with reset delay
*------------------------------------------------------------------------------
.subckt norva_pfd vdd vss ref fb en up upb dn dnb

*------------------------------------------------------------------------------
* UP flip-flop (clocked by ref)
*------------------------------------------------------------------------------
* master arm and reset
XMU1  mu1  ref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series charge m in the 4 ns low half
XMU2  mu   rst  mu1  vdd  sky130_fd_pr__pfet_01v8  w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38   $ rst pulls m down through XMU3: 1.4 so m falls inside the pulse on the drawn wiring
XMU3  mu   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38   $ m falls with rst, well before rstb ends; 1.4 against 11 fF of drawn wire on m
* master keeper
XMU4  mub  mu   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMU5  mub  mu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMU6  mu   mub  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ long: either pull overrides it
XMU7  mu   mub  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ long: 0.5 um left m stuck at 0.77 V
* slave set and reset
XMU8  qbu  ref  un1  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ clock-to-output, equal on both sides; 3: qb carries 13 fF of drawn wire
XMU9  un1  mu   vss  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ as XMU8
XMU10 qbu  rstb vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58   $ last stage of the reset loop: 4.5 for qb's drawn wire
* q inverter and slave keeper
XMU11 qu   qbu  vss  vss  sky130_fd_pr__nfet_01v8  w=2.2  l=0.15 ad=0.638  as=0.638  pd=4.98  ps=4.98   $ q drives the NAND and 15 fF of drawn wire: 2.2/2.7
XMU12 qu   qbu  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.7  l=0.15 ad=0.783  as=0.783  pd=5.98  ps=5.98   $ as XMU11
XMU13 qbu  qu   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ keeper, holds qb while clk low
XMU14 qbu  qu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ keeper
* split inverter o = not qb
XMU15 ou   qbu  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ o carries 26 fF of drawn wire, the most of any net: 2.5/5
XMU16 ou   qbu  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ as XMU15
* up branch: always-on transmission gate
XMU17 xu   vdd  ou   vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ delay of the upb inverter; 2.5/5 with the 2.5/5 o inverter
XMU18 xu   vss  ou   vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ as XMU17
* upb branch: inverter
XMU19 yu   ou   vss  vss  sky130_fd_pr__nfet_01v8  w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48  ps=3.48   $ matches the gate's falling edge; 1.45/6.2 centres up/upb skew on both netlists
XMU20 yu   ou   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.2  l=0.15 ad=1.798  as=1.798  pd=12.98 ps=12.98  $ matches the gate's rising edge
* predrivers
XMU21 xu2  xu   vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98   $ fanout 3 into the output and 24 fF of drawn wire
XMU22 xu2  xu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as XMU21
XMU23 yu2  yu   vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98   $ as XMU21
XMU24 yu2  yu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ as XMU21
* weak cross-coupled pair across the predriver outputs
XMUC1 yu2  xu2  vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ pulls the crossings together; 4/7 holds skew under 3.4 ps on both netlists
XMUC2 yu2  xu2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58  $ 0.7/1.2 left 4.6 ps at ff on the extraction
XMUC3 xu2  yu2  vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as XMUC1
XMUC4 xu2  yu2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58  $ as XMUC2
* output inverters
XMU25 up   xu2  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ edges < 60 ps into 25 fF at ss
XMU26 up   xu2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58  $ edges < 60 ps into 25 fF at ss
XMU27 upb  yu2  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ as XMU25
XMU28 upb  yu2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58  $ as XMU26

*------------------------------------------------------------------------------
* DN flip-flop (clocked by fb): the UP side, device for device
*------------------------------------------------------------------------------
XMD1  md1  fb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMD2  md   rst  md1  vdd  sky130_fd_pr__pfet_01v8  w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38
XMD3  md   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38
XMD4  mdb  md   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD5  mdb  md   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD6  md   mdb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD7  md   mdb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD8  qbd  fb   dn1  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMD9  dn1  md   vss  vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMD10 qbd  rstb vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58
XMD11 qd   qbd  vss  vss  sky130_fd_pr__nfet_01v8  w=2.2  l=0.15 ad=0.638  as=0.638  pd=4.98  ps=4.98
XMD12 qd   qbd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.7  l=0.15 ad=0.783  as=0.783  pd=5.98  ps=5.98
XMD13 qbd  qd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD14 qbd  qd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD15 od   qbd  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMD16 od   qbd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD17 xd   vdd  od   vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMD18 xd   vss  od   vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD19 yd   od   vss  vss  sky130_fd_pr__nfet_01v8  w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48  ps=3.48
XMD20 yd   od   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.2  l=0.15 ad=1.798  as=1.798  pd=12.98 ps=12.98
XMD21 xd2  xd   vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD22 xd2  xd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMD23 yd2  yd   vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD24 yd2  yd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMDC1 yd2  xd2  vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMDC2 yd2  xd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
XMDC3 xd2  yd2  vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMDC4 xd2  yd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
XMD25 dn   xd2  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD26 dn   xd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58
XMD27 dnb  yd2  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD28 dnb  yd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58

*------------------------------------------------------------------------------
* AND, enable and reset delay
*------------------------------------------------------------------------------
* The NAND reads the buffered q nodes: on qb its state-dependent load made the
* later edge up to 10 ps slower than the earlier one.
* n = not(qu and qd)
XMA1  n    qu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ pull-up; n carries 13 fF of drawn wire: 1.8
XMA2  n    qd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18   $ pull-up
XMA3  n    qu   na1  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ two swapped stacks: equal load on qu, qd; 1.6 each for n's drawn wire
XMA4  na1  qd   vss  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ as XMA3
XMA5  n    qd   na2  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ as XMA3
XMA6  na2  qu   vss  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ as XMA3
* rst = not(n and en): high while both are set, or en is low
XMA7  rst  n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78   $ rst rises into 17 fF of drawn wire and its gates: sets the pulse (>= 120 ps at ff on the schematic)
XMA8  rst  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ en is static
XMA9  rst  n    na3  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ stack
XMA10 na3  en   vss  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78   $ stack
* rstb inverter
XMR1  rstb rst  vss  vss  sky130_fd_pr__nfet_01v8  w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58   $ rstb falls: ends the pulse; 4.5 for rstb's 16 fF of drawn wire
XMR2  rstb rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ not in the pulse: kept light on rst

*------------------------------------------------------------------------------
* wiring: none here. The block is drawn (layout/norva_pfd.tcl) and its
* extraction carries the wiring; LVS refuses ideal capacitors, so this
* schematic has no estimated wire loads any more.
*------------------------------------------------------------------------------

.ends norva_pfd
