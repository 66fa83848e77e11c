*------------------------------------------------------------------------------
* norva_div2.spice: CML divide-by-2 and CML-to-CMOS converter
*------------------------------------------------------------------------------
.subckt norva_div2 vdd vss inp inn i_div o

*------------------------------------------------------------------------------
* bias
*------------------------------------------------------------------------------
XMB   i_div i_div vss vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 50 uA at Vov 0.1 V; l 0.5 for tail accuracy
XCB   i_div vss   sky130_fd_pr__cap_mim_m3_1  w=16 l=16 m=1                                     $ 0.5 pF: keeps the tails' 2 fin ripple off the gate line
* clock common mode 0.64 vdd: the clock nfets need about 0.92 V of Vgs
XRB1  vdd   ncm   vss  sky130_fd_pr__res_xhigh_po_0p35  l=4.5                                    $ 26 kohm
XRB2  ncm   vss   vss  sky130_fd_pr__res_xhigh_po_0p35  l=8.0                                    $ 46 kohm: 25 uA in the divider
XCCM  ncm   vss   sky130_fd_pr__cap_mim_m3_1  w=16 l=16 m=1                                     $ 0.5 pF: holds what the two sides' kicks leave

*------------------------------------------------------------------------------
* input coupling
*------------------------------------------------------------------------------
XCIP  inp   ckp   sky130_fd_pr__cap_mim_m3_1  w=7 l=7 m=1                                       $ 100 fF, 10x the two clock gates: < 10 % lost
XCIN  inn   ckn   sky130_fd_pr__cap_mim_m3_1  w=7 l=7 m=1                                       $ as XCIP; the tank sees about 8 fF a side
XRIP  ckp   ncm   vss  sky130_fd_pr__res_xhigh_po_0p35  l=3.5                                    $ 20 kohm: high-pass near 70 MHz
XRIN  ckn   ncm   vss  sky130_fd_pr__res_xhigh_po_0p35  l=3.5                                    $ as XRIP

*------------------------------------------------------------------------------
* master latch: tracks while ckp is high, D = slave output inverted
*------------------------------------------------------------------------------
XMTM  tm    i_div vss vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6  $ 300 uA: 0.5 V swing with a 40 ps RC
XMCM1 stm   ckp   tm  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ switches 300 uA with 0.7 V differential
XMCM2 shm   ckn   tm  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as XMCM1; small for the tank
XMDM1 qmn   qsn   stm vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ steers 300 uA with the 0.5 V swing
XMDM2 qmp   qsp   stm vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMDM1
XMHM1 qmn   qmp   shm vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ hold loop gain gm R about 1.7
XMHM2 qmp   qmn   shm vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XMHM1
XRMP  vdd   qmp   vss  sky130_fd_pr__res_high_po_1p41  l=6.0                                     $ 1.67 kohm: 0.5 V at 300 uA
XRMN  vdd   qmn   vss  sky130_fd_pr__res_high_po_1p41  l=6.0                                     $ as XRMP

*------------------------------------------------------------------------------
* slave latch: tracks while ckn is high, D = master output; the master's sizes
*------------------------------------------------------------------------------
XMTS  ts    i_div vss vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6  $ as XMTM
XMCS1 sts   ckn   ts  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as XMCM1
XMCS2 shs   ckp   ts  vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as XMCM1
XMDS1 qsn   qmp   sts vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMDM1
XMDS2 qsp   qmn   sts vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMDM1
XMHS1 qsn   qsp   shs vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XMHM1
XMHS2 qsp   qsn   shs vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XMHM1
XRSP  vdd   qsp   vss  sky130_fd_pr__res_high_po_1p41  l=6.0                                     $ as XRMP
XRSN  vdd   qsn   vss  sky130_fd_pr__res_high_po_1p41  l=6.0                                     $ as XRMP

*------------------------------------------------------------------------------
* CML-to-CMOS converter on qsp
*------------------------------------------------------------------------------
* inv1 is biased at its own trip point by XRF1, so the duty cycle follows the
* latch's crossings, not a threshold.
XCC1  qsp   a1    sky130_fd_pr__cap_mim_m3_1  w=4.5 l=4.5 m=1                                   $ 40 fF: inv1 sees most of the 0.5 V
XRF1  y1    a1    vss  sky130_fd_pr__res_xhigh_po_0p35  l=8.75                                   $ 50 kohm: settles in 10 ns (100 kohm did not)
XMN1  y1    a1    vss vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ half this gave 52.6 % duty at ss
XMP1  y1    a1    vdd vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ as XMN1
XMN2  y2    y1    vss vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ fanout about 2
XMP2  y2    y1    vdd vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x the nfet: equal edges
XMN3  o     y2    vss vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 30 ps edges into the TSPC clock
XMP3  o     y2    vdd vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMN3
* dummy on qsn: the same load as the used side
XCC2  qsn   a2    sky130_fd_pr__cap_mim_m3_1  w=4.5 l=4.5 m=1
XRF2  yd    a2    vss  sky130_fd_pr__res_xhigh_po_0p35  l=8.75
XMN1D yd    a2    vss vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP1D yd    a2    vdd vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3
XMN2D ydd   yd    vss vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP2D ydd   yd    vdd vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

*------------------------------------------------------------------------------
* wire loads (estimate)
*------------------------------------------------------------------------------
CWIP  inp   vss  4f      $ estimate: tank feed inside the block
CWIN  inn   vss  4f      $ estimate
CWB   i_div vss  10f     $ estimate: this block's share of the bias line
CWCP  ckp   vss  1f      $ estimate
CWCN  ckn   vss  1f      $ estimate
CWMP  qmp   vss  2f      $ estimate: master to slave
CWMN  qmn   vss  2f      $ estimate
CWSP  qsp   vss  2f      $ estimate: slave to master and converter
CWSN  qsn   vss  2f      $ estimate
CWO   o     vss  3f      $ estimate: to norva_div16

.ends norva_div2
