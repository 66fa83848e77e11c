*------------------------------------------------------------------------------
* norva_obuf.spice: 4 GHz CML isolation stage, converters, duty loops
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* one phase: converter, CMOS stages, duty loop
*------------------------------------------------------------------------------
* c: CML output; vref: vdd/2; nb: i_buf mirror gate; enb: not en.
* A higher bias on x1 gives a longer high time at out (four inversions), so the
* loop's OTA lowers b when the average of out is above vref.
.subckt norva_obuf_phase vdd vss c vref nb enb out
XCc   c    x1   sky130_fd_pr__cap_mim_m3_1  w=7 l=7 m=1                                       $ 100 fF: 89 % of the swing reaches x1
XRb   b    x1   vss  sky130_fd_pr__res_high_po_0p35  l=10.8                                    $ 10 kohm: high-pass near 160 MHz
* CMOS stages, fanout <= 2, sized at ss
XM1p  y1   x1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ 4/2 um: +-0.4 V in, fanout 1
XM1n  y1   x1   vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XM2p  y2   y1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ 4/2 um: fanout 1
XM2n  y2   y1   vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XM3p  y3   y2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3  $ 6/3 um: fanout 1.5
XM3n  y3   y2   vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XM4p  out  y3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6  $ 12/6 um: fanout 2, 1.3 into 34 fF
XM4n  out  y3   vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
* duty loop: two RC sections average out
XRs1  out  s1   vss  sky130_fd_pr__res_xhigh_po_0p35  l=4                                      $ 23 kohm
XCs1  s1   vss  sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5 m=1                                   $ 25 fF: pole near 280 MHz
XRs2  s1   s2   vss  sky130_fd_pr__res_xhigh_po_0p35  l=4                                      $ as XRs1
XCs2  s2   vss  sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5 m=1                                   $ 4 GHz ripple about 10 mV
* OTA, weak inversion
XMo1  od   vref ot   vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm 18 uS at 0.65 uA; lvt: tail headroom
XMo2  b    s2   ot   vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMo1
XMo3  od   od   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ long: gain 40, 0.1 % duty error
XMo4  b    od   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ as XMo3
XMo5  ot   nb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/38 of the diode: 1.3 uA
XCi   b    vss  sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4 m=1                                 $ 1 pF: crossover 5-20 MHz, no ringing at ss
XMoff b    enb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en low: b to vss, out low
* wire loads (estimate)
Cwx1  x1   vss  1f     $ estimate
Cwout out  vss  3f     $ estimate: output stage to the port
.ends norva_obuf_phase

*------------------------------------------------------------------------------
* the buffer
*------------------------------------------------------------------------------
.subckt norva_obuf vdd vss inp inn i_buf en ckp ckn

* enable
XMen_p enb  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static: small
XMen_n enb  en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static: minimum

* tail bias: a loop holds the CML outputs' mean at 0.75 vdd, so the swing is
* 0.5 vdd whatever i_buf and the load resistors do over corners and temperature
XMdio  i_buf i_buf vss  vss sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ 50 uA: the OTAs' tails
XMtoff i_buf enb   vss  vss sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ en low: mirrors off
XRt1   vdd  vt    vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ 57 kohm a section
XRt2   vt   vt2   vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ four equal sections: vt = 0.75 vdd
XRt3   vt2  vt3   vss  sky130_fd_pr__res_xhigh_po_0p35  l=10
XRt4   vt3  vss   vss  sky130_fd_pr__res_xhigh_po_0p35  l=10
XRsp   cp   cm    vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ 57 kohm: 2 % of the load at 4 GHz
XRsn   cn   cm    vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ cm: mean of cp and cn
XCcm   cm   vss   sky130_fd_pr__cap_mim_m3_1  w=11 l=11 m=1                                   $ 0.25 pF: pole near 22 MHz
XMa1   oa   vt    sa   vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: inputs at 0.75 vdd
XMa2   ob   cm    sa   vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cm high: ob falls, tail rises
XMa3   oa   oa    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ lvt: keeps XMa1 saturated
XMa4   ob   oa    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ as XMa3
XMa5   sa   i_buf vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ 2.6 uA
XCc    ob   vdd   sky130_fd_pr__cap_mim_m3_1  w=27.4 l=27.4 mult=2 m=2                         $ 3 pF: crossover near 10 MHz
XMs    ntg  ob    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 25 uA into the tail's diode; wide: ob keeps XMa2 saturated
XMtd   ntg  ntg   vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 1/32 of the tail
XMsoff ob   en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en low: XMs off
XMtail ntail ntg  vss  vss sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16  $ 0.8 mA at tt: 0.9 V swing on 1.1 kohm

* input coupling: re-biased at 0.7 vdd, where the pair keeps its tail headroom
XRd1   vdd  vbi   vss  sky130_fd_pr__res_xhigh_po_0p35  l=25                                   $ 140 kohm
XRd2   vbi  vss   vss  sky130_fd_pr__res_xhigh_po_0p35  l=60                                   $ 340 kohm: 4 uA, vbi = 0.7 vdd
XCbi   vbi  vss   sky130_fd_pr__cap_mim_m3_1  w=7 l=7 m=1                                     $ 100 fF against the gates' 8 GHz kick
XCip   inp  gp    sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5 m=1                                 $ 60 fF: 78 % reaches the pair, tank sees 13.5 fF
XCin   inn  gn    sky130_fd_pr__cap_mim_m3_1  w=5.5 l=5.5 m=1                                 $ as XCip
XRgp   vbi  gp    vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ 57 kohm: high-pass near 45 MHz
XRgn   vbi  gn    vss  sky130_fd_pr__res_xhigh_po_0p35  l=10                                   $ as XRgp

* CML isolation stage
XM1    cn   gp    ntail vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ 8 um: 0.95 V Vgs at 0.4 mA
XM2    cp   gn    ntail vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as XM1
XRl1   vdd  cn    vss  sky130_fd_pr__res_high_po_1p41  l=3.56                                  $ 1.1 kohm: 0.88 V swing, pole near 7 GHz
XRl2   vdd  cp    vss  sky130_fd_pr__res_high_po_1p41  l=3.56                                  $ as XRl1

* duty reference vdd/2
XRr1   vdd  vref  vss  sky130_fd_pr__res_xhigh_po_0p35  l=35                                   $ 200 kohm
XRr2   vref vss   vss  sky130_fd_pr__res_xhigh_po_0p35  l=35                                   $ equal: vdd/2 at every corner
XCr    vref vss   sky130_fd_pr__cap_mim_m3_1  w=7 l=7 m=1                                     $ 100 fF against the OTAs' kicks

* phases: four inversions each, so ckp follows cp (in phase with inp)
XPp    vdd  vss  cp  vref i_buf enb ckp  norva_obuf_phase
XPn    vdd  vss  cn  vref i_buf enb ckn  norva_obuf_phase

* wire loads (estimate)
Cwinp  inp   vss  4f     $ estimate: tank feed inside the block
Cwinn  inn   vss  4f     $ estimate
Cwib   i_buf vss  10f    $ estimate: this block's share of the bias line
Cwen   en    vss  2f     $ estimate
Cwenb  enb   vss  3f     $ estimate: to both phases and the tail switch
Cwgp   gp    vss  3f     $ estimate: coupling cap plate and gate wiring
Cwgn   gn    vss  3f     $ estimate
Cwcp   cp    vss  3f     $ estimate: CML output to its converter
Cwcn   cn    vss  3f     $ estimate
Cwcm   cm    vss  2f     $ estimate: swing sense
Cwtg   ntg   vss  3f     $ estimate: tail gate
Cwref  vref  vss  3f     $ estimate: to both OTAs

.ends norva_obuf
