*------------------------------------------------------------------------------
* norva_vco.spice: LC oscillator with temperature-compensated varactor tuning
*------------------------------------------------------------------------------
.subckt norva_vco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn

*------------------------------------------------------------------------------
* tail bias
*------------------------------------------------------------------------------
XMd  i_vco i_vco vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1    $ diode, 100 uA; lvt: Vsg 0.66 V
XRf  i_vco ng    vss      sky130_fd_pr__res_xhigh_po_0p35  l=4.4                                                     $ 33 kohm: ng follows the bias's start in ~0.15 us (0.5 us with 130 kohm at ss)
XCf  ng    vdd            sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=4 m=4                                          $ 2 pF: 2.4 MHz pole
XMt  ts    ng    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=40 m=40  $ x40, edge of triode

*------------------------------------------------------------------------------
* cross-coupled pair
*------------------------------------------------------------------------------
XMp1 tp tn ts  ts   sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16  $ W 80: least drift for the swing
XMp2 tn tp ts  ts   sky130_fd_pr__pfet_01v8_lvt  w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16
XMn1 tp tn vss vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=8 m=8    $ W 32: W 40 and 48 start with more margin but drift more over temperature (design notes, Start-up)
XMn2 tn tp vss vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=8 m=8

*------------------------------------------------------------------------------
* fixed tank capacitance
*------------------------------------------------------------------------------
XCx  tp tn  sky130_fd_pr__cap_mim_m3_1  w=6 l=6 mult=1 m=1   $ 72 fF: band 8 near 4 GHz at tt

*------------------------------------------------------------------------------
* varactors: hvt w 1 l 0.18 (Q 20-30); vm is the kit's own multiplier
*------------------------------------------------------------------------------
* slice A: gates on the tank, centre near vctrl 0.55 V
XVa1 tp  vctrl vss  sky130_fd_pr__cap_var_hvt  w=1 l=0.18 vm=100
XVa2 tn  vctrl vss  sky130_fd_pr__cap_var_hvt  w=1 l=0.18 vm=100

* slice B: gates at vbb, centre near vctrl 0.9 V
XCb1 tp  gb1        sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1   $ 0.5 pF coupling
XCb2 tn  gb2        sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1
XVb1 gb1 vctrl vss  sky130_fd_pr__cap_var_hvt   w=1 l=0.18 vm=50
XVb2 gb2 vctrl vss  sky130_fd_pr__cap_var_hvt   w=1 l=0.18 vm=50
XRb1 gb1 vbb   vss  sky130_fd_pr__res_high_po   w=0.35 l=4               $ 5 kohm: gate settles in 3 ns
XRb2 gb2 vbb   vss  sky130_fd_pr__res_high_po   w=0.35 l=4

* slice C: gates at vbc, centre near the window's top
XCc1 tp  gc1        sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1   $ halves the slice's reach
XCc2 tn  gc2        sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1
XVc1 gc1 vctrl vss  sky130_fd_pr__cap_var_hvt   w=1 l=0.18 vm=140
XVc2 gc2 vctrl vss  sky130_fd_pr__cap_var_hvt   w=1 l=0.18 vm=140
XRc1 gc1 vbc   vss  sky130_fd_pr__res_high_po   w=0.35 l=4
XRc2 gc2 vbc   vss  sky130_fd_pr__res_high_po   w=0.35 l=4

*------------------------------------------------------------------------------
* temperature compensation (design review R6)
*------------------------------------------------------------------------------
* vpr = 80 uA x 11 kohm rises ~0.29 V from -40 to 90 C; slice T's wells
* sit on its copy vp, so its capacitance falls as the rest of the tank's rises.
XMk  vpr ng  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  $ 80 uA, 4/5 of the diode
XRp  vpr vss vss      sky130_fd_pr__res_high_po    w=0.35 l=11.4                                              $ 11 kohm: vpr 0.89-1.17 V
XCp  vpr vss          sky130_fd_pr__cap_mim_m3_1   w=30 l=30 mult=4 m=4                                       $ 7.2 pF: 2 MHz pole, 80 ns
XCt1 tp  gt1          sky130_fd_pr__cap_mim_m3_1   w=38.7 l=38.7 mult=1 m=1                                   $ 3 pF coupling
XCt2 tn  gt2          sky130_fd_pr__cap_mim_m3_1   w=38.7 l=38.7 mult=1 m=1
XVt1 gt1 vp  vss      sky130_fd_pr__cap_var_hvt    w=1 l=0.18 vm=480                                          $ sized for least drift over corners
XVt2 gt2 vp  vss      sky130_fd_pr__cap_var_hvt    w=1 l=0.18 vm=480
XRt1 gt1 vbb vss      sky130_fd_pr__res_high_po    w=0.35 l=4 mult=2 m=2                                      $ 2.3 kohm: gate settles in 9 ns
XRt2 gt2 vbb vss      sky130_fd_pr__res_high_po    w=0.35 l=4 mult=2 m=2

*------------------------------------------------------------------------------
* bias ladder: vbc 0.92, vbr 0.61 of vdd
*------------------------------------------------------------------------------
XRl1 vdd vbc vss  sky130_fd_pr__res_high_po  w=0.35 l=2.57   $ 3.3 kohm
XRl2 vbc vbr vss  sky130_fd_pr__res_high_po  w=0.35 l=12.05  $ 12.1 kohm
XRl3 vbr vss vss  sky130_fd_pr__res_high_po  w=0.35 l=25.09  $ 24.2 kohm
XCdb vbr vss      sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1
XCdc vbc vss      sky130_fd_pr__cap_mim_m3_1  w=16 l=16 mult=1 m=1

*------------------------------------------------------------------------------
* buffers: vbb follows vbr, vp follows vpr
*------------------------------------------------------------------------------
* The tank's common mode falls ~0.2 V as the swing builds; the AC-coupled
* gates and bank nodes follow it and draw their charge back from vbb, vbs
* and vp. A native follower delivers it; an OTA holds its level.
XMq  nb  ng  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1  $ 5 uA
XMqd nb  nb  vss vss  sky130_fd_pr__nfet_01v8      w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMqt qt  nb  vss vss  sky130_fd_pr__nfet_01v8      w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4         $ 20 uA tail
XMq1 q1  vbr qt  vss  sky130_fd_pr__nfet_01v8      w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMq2 fb  vbq qt  vss  sky130_fd_pr__nfet_01v8      w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMq3 q1  q1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1         $ lvt: q1 near 1 V
XMq4 fb  q1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XCq  fb  vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1                                            $ 0.5 pF: loop ~40 MHz
XRqf vbb vbq vss      sky130_fd_pr__res_high_po    w=0.35 l=1.2                                                    $ 2 kohm: keeps 8 GHz ripple
XCqf vbq vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1                                            $ out of the OTA
XMf  vdd fb  vbb vss  sky130_fd_pr__nfet_03v3_nvt  w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1       $ native: Vgs ~ -0.1 V
XRs1 vbb vbs vss      sky130_fd_pr__res_high_po    w=0.35 l=4.4                                                    $ 5 kohm    } 40 uA: sinks
XRs2 vbs vss vss      sky130_fd_pr__res_high_po    w=0.35 l=23.26                                                  $ 22.5 kohm } vbb's overshoot
XCbb vbb vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1
XCbs vbs vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1

XMpt pt  nb  vss vss  sky130_fd_pr__nfet_01v8      w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4         $ 20 uA tail
XMp1 p1  vpr pt  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1         $ lvt: vpr 0.79 V at ss
XMp2 fp  vpq pt  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMp3 p1  p1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMp4 fp  p1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XCh  fp  vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1
XRpf vp  vpq vss      sky130_fd_pr__res_high_po    w=0.35 l=1.2
XCpf vpq vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1
XMh  vdd fp  vp  vss  sky130_fd_pr__nfet_03v3_nvt  w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XRh  vp  vss vss      sky130_fd_pr__res_high_po    w=0.35 l=27                                                     $ 26 kohm: 40 uA
XCvp vp  vss          sky130_fd_pr__cap_mim_m3_1   w=16 l=16 mult=1 m=1

*------------------------------------------------------------------------------
* 4-bit bank: unit 2 x 58 fF MIM across a 10 um nfet
*------------------------------------------------------------------------------
* An off switch's nodes sit at vbs (0.5 vdd), so the tank's swing on them
* peaks near 1.5 V, under the 1.95 V rating (design review R14). Their
* resistors scale with the bit: ~8 ns to settle after start.
* An on switch's nodes dip ~80 mV below vss, so its gate is driven to vbc
* (0.92 vdd), not vdd: Vgd stays under 1.95 V at 1.89 V. bb is b inverted
* between vss and vbs.

* bit 0: 1 unit
XI0n bx0  b0   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XI0p bx0  b0   vdd vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XJ0n bi0  bx0  vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XJ0p bi0  bx0  vbc vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK0n bb0  b0   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XK0p bb0  b0   vbs vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XC0p tp     sp0           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=1 m=1
XC0n tn     sn0           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=1 m=1
XS0  sp0  bi0  sn0 vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1
XR0p sp0  bb0  vss      sky130_fd_pr__res_xhigh_po_0p35  l=17.5         $ 130 kohm: 9 ns with 1 unit
XR0n sn0  bb0  vss      sky130_fd_pr__res_xhigh_po_0p35  l=17.5

* bit 1: 2 units
XI1n bx1  b1   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XI1p bx1  b1   vdd vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XJ1n bi1  bx1  vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XJ1p bi1  bx1  vbc vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK1n bb1  b1   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XK1p bb1  b1   vbs vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XC1p tp     sp1           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=2 m=2
XC1n tn     sn1           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=2 m=2
XS1  sp1  bi1  sn1 vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=2 m=2
XR1p sp1  bb1  vss      sky130_fd_pr__res_high_po    w=0.35 l=69.1      $ 65 kohm
XR1n sn1  bb1  vss      sky130_fd_pr__res_high_po    w=0.35 l=69.1

* bit 2: 4 units
XI2n bx2  b2   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XI2p bx2  b2   vdd vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XJ2n bi2  bx2  vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XJ2p bi2  bx2  vbc vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK2n bb2  b2   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XK2p bb2  b2   vbs vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XC2p tp     sp2           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=4 m=4
XC2n tn     sn2           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=4 m=4
XS2  sp2  bi2  sn2 vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=4 m=4
XR2p sp2  bb2  vss      sky130_fd_pr__res_high_po    w=0.35 l=33.5      $ 32 kohm
XR2n sn2  bb2  vss      sky130_fd_pr__res_high_po    w=0.35 l=33.5

* bit 3: 8 units
XI3n bx3  b3   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XI3p bx3  b3   vdd vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XJ3n bi3  bx3  vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XJ3p bi3  bx3  vbc vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK3n bb3  b3   vss vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1
XK3p bb3  b3   vbs vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XC3p tp     sp3           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=8 m=8
XC3n tn     sn3           sky130_fd_pr__cap_mim_m3_1   w=5.25 l=5.25 mult=8 m=8
XS3  sp3  bi3  sn3 vss sky130_fd_pr__nfet_01v8     w=10   l=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=8 m=8
XR3p sp3  bb3  vss      sky130_fd_pr__res_high_po    w=0.35 l=16.3      $ 16 kohm
XR3n sn3  bb3  vss      sky130_fd_pr__res_high_po    w=0.35 l=16.3

*------------------------------------------------------------------------------
* wire loads (estimate)
*------------------------------------------------------------------------------
Cwtp tp    vss  15f   $ tank to coil, div2, obuf
Cwtn tn    vss  15f
Cwvc vctrl vss  10f
Cwiv i_vco vss  10f
Cwb0 b0    vss  5f
Cwb1 b1    vss  5f
Cwb2 b2    vss  5f
Cwb3 b3    vss  5f

.ends norva_vco
