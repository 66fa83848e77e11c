*------------------------------------------------------------------------------
* norva_pfd.spice: tri-state phase-frequency detector with reset delay
*------------------------------------------------------------------------------
.subckt norva_pfd vdd vss ref fb en up upb dn dnb

*------------------------------------------------------------------------------
* UP flip-flop (clocked by ref)
*------------------------------------------------------------------------------
* master arm and reset
XMU1  mu1  ref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98  $ two in series charge m in the 4 ns low half; as XMU2, one diffusion
XMU2  mu   rst  mu1  vdd  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98  $ rst pulls m down through XMU3; the loop 1.6 times its first compact sizes, so its drawn wire is a small share
XMU3  mu   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98  $ m falls with rst, well before rstb ends; 3.2 with the loop
* master keeper
XMU4  mub  mu   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMU5  mub  mu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMU6  mu   mub  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ long: either pull overrides it
XMU7  mu   mub  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ long: 0.5 um left m stuck at 0.77 V
* slave set and reset
XMU8  qbu  ref  un1  vss  sky130_fd_pr__nfet_01v8  w=6.7  l=0.15 ad=1.943  as=1.943  pd=13.98 ps=13.98  $ clock-to-output, equal on both sides; 6.7 with the loop (qb: 5.6 fF of drawn wire)
XMU9  un1  mu   vss  vss  sky130_fd_pr__nfet_01v8  w=6.7  l=0.15 ad=1.943  as=1.943  pd=13.98 ps=13.98  $ as XMU8
XMU10 qbu  rstb vdd  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ last stage of the reset loop: 10 with the loop
* q inverter and slave keeper
XMU11 qu   qbu  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ q drives the NAND and 6 fF of drawn wire: 5/6.1 with the loop
XMU12 qu   qbu  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.1  l=0.15 ad=1.769  as=1.769  pd=12.78 ps=12.78  $ as XMU11
XMU13 qbu  qu   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ keeper, holds qb while clk low
XMU14 qbu  qu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ keeper
* split inverter o = not qb
XMU15 ou   qbu  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ o carries 26 fF of drawn wire, the most of any net: 2.5/5
XMU16 ou   qbu  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ as XMU15
* up branch: always-on transmission gate
XMU17 xu   vdd  ou   vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98  $ 3.2: x falls sooner, after upb rose up to 4.6 ps ahead at ss on the extraction
XMU18 xu   vss  ou   vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ as XMU17
* upb branch: inverter
XMU19 yu   ou   vss  vss  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ matches the gate's falling edge; 1.2/6.2 centres up/upb skew on the extraction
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
XMD1  md1  fb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD2  md   rst  md1  vdd  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD3  md   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD4  mdb  md   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD5  mdb  md   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD6  md   mdb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD7  md   mdb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD8  qbd  fb   dn1  vss  sky130_fd_pr__nfet_01v8  w=6.7  l=0.15 ad=1.943  as=1.943  pd=13.98 ps=13.98
XMD9  dn1  md   vss  vss  sky130_fd_pr__nfet_01v8  w=6.7  l=0.15 ad=1.943  as=1.943  pd=13.98 ps=13.98
XMD10 qbd  rstb vdd  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMD11 qd   qbd  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD12 qd   qbd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.1  l=0.15 ad=1.769  as=1.769  pd=12.78 ps=12.78
XMD13 qbd  qd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD14 qbd  qd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMD15 od   qbd  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMD16 od   qbd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD17 xd   vdd  od   vss  sky130_fd_pr__nfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMD18 xd   vss  od   vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMD19 yd   od   vss  vss  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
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
XMA1  n    qu   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ pull-up; n carries 6 fF of drawn wire: 4 with the loop
XMA2  n    qd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ pull-up
XMA3  n    qu   na1  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ two swapped stacks: equal load on qu, qd; 3.5 each with the loop
XMA4  na1  qd   vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ as XMA3
XMA5  n    qd   na2  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ as XMA3
XMA6  na2  qu   vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ as XMA3
* rst = not(n and en): high while both are set, or en is low
XMA7  rst  n    vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ rst rises into its gates and 9.4 fF of drawn wire: sets the pulse, <= 250 ps at ss on the extraction (4.6 read 253.8 on a first strapped drawing)
XMA8  rst  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58    $ en is static; as XMA7, whose drain it shares
XMA9  rst  n    na3  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ stack; 3.5 with the loop
XMA10 na3  en   vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ stack
* rstb inverter
XMR1  rstb rst  vss  vss  sky130_fd_pr__nfet_01v8  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ rstb falls: ends the pulse; 10 with the loop, for rstb's 7 fF of drawn wire
XMR2  rstb rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=13.4 l=0.15 ad=3.886  as=3.886  pd=27.38 ps=27.38  $ not in the pulse; 13.4 with XMR1, its fingers in the same columns

*------------------------------------------------------------------------------
* wiring: none here. The block is drawn (layout/norva_pfd.tcl) and its
* extraction carries the wiring; LVS refuses ideal capacitors, so this
* schematic has no estimated wire loads any more.
*------------------------------------------------------------------------------

.ends norva_pfd
