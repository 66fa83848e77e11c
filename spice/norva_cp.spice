*------------------------------------------------------------------------------------------------------------------
* norva_cp.spice: gain-boosted charge pump, servoed FVF mirrors, geometric trim
*------------------------------------------------------------------------------------------------------------------
.subckt norva_cp vdd vss up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out

*------------------------------------------------------------------------------------------------------------------
* bias from i_ota (20 uA in; 5 uA a unit)
*------------------------------------------------------------------------------------------------------------------
XMDO   i_ota i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4   $ i_ota diode; long for ro
XMPBN  pb    i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 5 uA into pb
XMPB   pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ pfet unit diode; lvt for headroom

* n-booster cascode gate vcn (about 0.95 V)
XMVCNS vcn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 5 uA
XMVCN  vcn   vcn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  mult=1 m=1   $ narrow, long: high Vgs

* gate of the bulk-driven pfets vcp2 (about 1.1 V): replica of their branch
XRVC   vdd   vcs   vss  sky130_fd_pr__res_high_po_0p35 l=9                                                              $ 10 kohm, as the folding resistors
XMVCP  vcp2  vcp2  vcs   vcs  sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1   ad=2.175 as=2.175 pd=15.58 ps=15.58 mult=1 m=1   $ at the pfets' density
XMVCS  vcp2  i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=3 m=3   $ 15 uA

* drain levels of the sources: vrn = 0.2 V, vrp = vdd - 0.2 V; vcm = vrn + Vgs(XMNMC unit)
XMRNS  vcm   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 5 uA
XMNMCD vcm   vcm   vrn   vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ one XMNMC unit at its 5 uA; 10 um2 for offset
XRRN   vrn   vss   vss  sky130_fd_pr__res_high_po_0p35 l=39                                                             $ 40 kohm: 0.2 V at 5 uA
XRRP   vdd   vrp   vss  sky130_fd_pr__res_high_po_0p35 l=39                                                             $ 40 kohm: 0.2 V at 5 uA
XMRPS  vrp   i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 5 uA

*------------------------------------------------------------------------------------------------------------------
* trim decode: c = t3..t0, Icp = 200 uA x 1.0968^c (0.5x..2x of code 8)
*   fine   f = 1.0968^(t0 + 2 t1): reference copy 40, 44, 48, 53 units (f1 = t0|t1, f2 = t1, f3 = t0&t1)
*   coarse g = 1.0968^(4 t2 + 8 t3): output legs 40, 58, 84, 121 units (k1 = t2|t3, k2 = t3, k3 = t2&t3)
*------------------------------------------------------------------------------------------------------------------
* input inverters (one minimum gate on each port)
XTI0N  tb0   t0    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1   $ minimum logic
XTI0P  tb0   t0    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 2x for balance
XTI1N  tb1   t1    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XTI1P  tb1   t1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XTI2N  tb2   t2    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XTI2P  tb2   t2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XTI3N  tb3   t3    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XTI3P  tb3   t3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
* f1 = t0|t1: NAND of the complements
XF1NA  f1    tb0   f1m   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ series pair: 2x
XF1NB  f1m   tb1   vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XF1PA  f1    tb0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XF1PB  f1    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
* f2 = t1
XF2N   f2    tb1   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XF2P   f2    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
* f3 = t0&t1: NOR of the complements
XF3NA  f3    tb0   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XF3NB  f3    tb1   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XF3PA  f3m   tb0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1   $ series pair: 2x
XF3PB  f3    tb1   f3m   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1
* k1 = t2|t3 (and kb1)
XK1NA  k1    tb2   k1m   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XK1NB  k1m   tb3   vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XK1PA  k1    tb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XK1PB  k1    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XK1IN  kb1   k1    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK1IP  kb1   k1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
* k2 = t3 (and kb2)
XK2N   k2    tb3   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK2P   k2    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XK2IN  kb2   k2    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK2IP  kb2   k2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
* k3 = t2&t3 (and kb3)
XK3NA  k3    tb2   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK3NB  k3    tb3   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK3PA  k3m   tb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XK3PB  k3    tb3   k3m   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XK3IN  kb3   k3    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XK3IP  kb3   k3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1

*------------------------------------------------------------------------------------------------------------------
* pump reference: i_cp (25 uA) x f into pd1, x 4 into rn (0.625 uA a unit)
*------------------------------------------------------------------------------------------------------------------
XMDC   i_cp  i_cp  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=40 m=40 $ i_cp diode, 40 units
XMNC1  pd1   i_cp  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=40 m=40 $ base copy 40
XMNCF1 cf1   i_cp  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4  m=4  $ f1: 40 -> 44
XMNCF2 cf2   i_cp  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4  m=4  $ f2: 44 -> 48
XMNCF3 cf3   i_cp  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=5  m=5  $ f3: 48 -> 53
XSCF1  pd1   f1    cf1   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ drain switch: mV at 3 uA
XSCF2  pd1   f2    cf2   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XSCF3  pd1   f3    cf3   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XMPD   pd1   pd1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=2 m=2   $ 25..33 uA
XMPRF  rn    pd1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=8 m=8   $ x4: 100..132 uA into rn

*------------------------------------------------------------------------------------------------------------------
* DN flipped-voltage-follower mirror (reference, Section 2.1), servoed
*------------------------------------------------------------------------------------------------------------------
XM10N  xn    ng    vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=10 m=10 $ triode; l as the legs (Vt)
XM11N  ng    vb1n  xn    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ follower
XMIBN  ng    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ I_b 10 uA
XMIIN  xn    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4   $ I_in 20 uA
XMNR   rnd   ng    vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=20 m=20 $ DN replica, 20 legs: 100 uA
XSNR   rn    vdd   rnd   vss  sky130_fd_pr__nfet_01v8     w=5   l=0.15 ad=1.45 as=1.45  pd=10.58 ps=10.58 mult=2 m=2   $ on: the legs' drain switch, 0.5 um a leg
* servo: pfet-input 5T, 10 uA tail; rn high -> vb1n low -> more current
XMSNT  snt   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ 10 uA
XMSNA  sna   vrn   snta  snt  sky130_fd_pr__pfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ 20 um2: offset about 1 mV
XMSNB  vb1n  rn    sntb  snt  sky130_fd_pr__pfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1
XRSNA  snta  snt   vss  sky130_fd_pr__res_high_po_0p35 l=48                                                             $ 50 kohm: gm/5 for the loop
XRSNB  sntb  snt   vss  sky130_fd_pr__res_high_po_0p35 l=48
XMSNLA sna   sna   vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=2 m=2   $ 32 um2: its offset moves rn off rm
XMSNLB vb1n  sna   vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=2 m=2
* dominant pole, 21.6 pF split 7:5 between vss and vdd: a supply ramp leaves vb1n near its 0.7 V, which the
* degenerated servo would slew to at only 0.1 V/us. The caps sit behind 10 kohm (a PI zero at 0.74 MHz), which
* cancels the lag of the FVF (ng is a high-impedance node with the replicas' and legs' gates on it): 79-101 deg
* at a 1.0-7.3 MHz crossover at tt, ss and ff, codes 0, 8, 15 (doc/servo_margin.py); 17-35 deg without it
XCSN   vb1nc vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=7 m=7                                                         $ 12.6 pF
XCSN2  vb1nc vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=5 m=5                                                         $ 9 pF
XRZN   vb1n  vb1nc vss sky130_fd_pr__res_high_po_0p35 l=9                                                              $ 10 kohm: zero at 0.74 MHz
* rn is high-impedance (two current sources meet there), a second integrator in the servo loop: the series
* 5.9 kohm + 10.8 pF and the pair's degeneration leave one slope at the 1.3 MHz crossover (32 deg at tt)
XRSN   rn    rsn  vss  sky130_fd_pr__res_high_po_0p35 l=5                                                               $ 5.9 kohm at tt (kit deck: body 5.2, head 0.7)
XCSRN  rsn   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=6 m=6                                                         $ 10.8 pF: zero at 2.5 MHz

*------------------------------------------------------------------------------------------------------------------
* UP flipped-voltage-follower mirror, servoed to a second DN replica
*------------------------------------------------------------------------------------------------------------------
XM10P  xp    pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.5 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=16 m=16 $ triode
XM11P  pg    vb1p  xp    vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ follower; lvt for 1.71 V
XMIBP  pg    i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ I_b 10 uA
XMIIP  xp    i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4   $ I_in 20 uA
XMPR   rpd   pg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=38 m=38 $ UP replica, 38 legs: matching, and pg's load; not lvt
XMNM   rmd   ng    vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=38 m=38 $ DN replica twin, 38 legs as XMPR
XSPR   rp    vss   rpd   vdd  sky130_fd_pr__pfet_01v8     w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 mult=16 m=16   $ on: the legs' drain switch, 4 um a leg; as XSP0-3
XSNM   rm    vdd   rmd   vss  sky130_fd_pr__nfet_01v8     w=4.75 l=0.15 ad=1.378 as=1.378 pd=9.58 ps=9.58  mult=4 m=4   $ on: 0.5 um a leg
XMNMC  rp    vcm   rm    vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=38 m=38 $ holds rm at vrn; unit as XMNMCD
* servo: nfet-input 5T, 10 uA tail; rp high -> vb1p low -> less current
XMSPT  spt   i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ 10 uA
XMSPA  spa   vrp   spta  vss  sky130_fd_pr__nfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ 20 um2
XMSPB  vb1p  rp    sptb  vss  sky130_fd_pr__nfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1
XRSPA  spta  spt   vss  sky130_fd_pr__res_high_po_0p35 l=48                                                             $ 50 kohm: gm/5; 100 kohm slewed vb1p 2x slower
XRSPB  sptb  spt   vss  sky130_fd_pr__res_high_po_0p35 l=48
XMSPLA spa   spa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ long load
XMSPLB vb1p  spa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1
* 21.6 pF behind 5.4 kohm (a PI zero at 1.35 MHz): pg, loaded by the replica and the legs, lags vb1p by about 50 deg
* from 0.1 to 5 MHz, which left 25 deg at tt (11-12 deg at code 0); now 69-90 deg at a 5.5-7.0 MHz crossover at
* tt, ss and ff, codes 0, 8, 15 (doc/servo_margin.py)
XCSP   vb1pc vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=9 m=9                                                         $ 16.2 pF; 9:3 puts vb1p near
XCSP2  vb1pc vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=3 m=3                                                         $ 5.4 pF; its 0.72 vdd at power-up
XRZP   vb1p  vb1pc vss sky130_fd_pr__res_high_po_0p35 l=4.5                                                            $ 5.4 kohm at tt (kit deck: body 4.7, head 0.7)
* rp is not a second integrator (the replica's own output resistance, about 30 kohm at 0.2 V, sets it), but the
* RC to vdd holds rp high while the supply ramps: without it vb1p wound up at pd release, pg ran to 0 V and was not
* back 10 us later at ss -40 C (bench cp_start)
XRSP   rp    rsp  vss  sky130_fd_pr__res_high_po_0p35 l=24                                                              $ 25 kohm
XCSRP  rsp   vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=7 m=7                                                         $ 12.6 pF

* leg gates fed through 10 kohm: their 12 pF, seen through it, damps the FVF nodes that the replicas load; at 25
* kohm a step's charge on the legs' gates came back with 0.3 us; no DC current flows here
XRNL   ng    ngl  vss  sky130_fd_pr__res_high_po_0p35 l=9                                                               $ 10 kohm: tau 0.12 us
XRPL   pg    pgl  vss  sky130_fd_pr__res_high_po_0p35 l=9                                                               $ 10 kohm
*------------------------------------------------------------------------------------------------------------------
* output legs: unit 5 uA, l=1 for matching; UP not lvt (lvt has 1.9x the Vt mismatch); base 40, coarse 18/26/37.
* Every leg's gate stays on ngl (pgl) and a coarse group is switched at its drain: a gate switched from its
* clamp dumped about 4 pC on ngl and pgl, which the followers' 10 uA took 0.4 us to take back while the servos
* wound up (the pump took over 4 us to settle after a step up, bench cp_step). A drain switch moves only the
* legs' drain charge; the gates' 12 pF stays at every code.
*------------------------------------------------------------------------------------------------------------------
XMN1B  dn0   ngl   vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=40 m=40 $ 200 uA
XMN1K1 dn1   ngl   vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=18 m=18 $ k1
XMN1K2 dn2   ngl   vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=26 m=26 $ k2
XMN1K3 dn3   ngl   vss   vss  sky130_fd_pr__nfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=37 m=37 $ k3
XMP1B  dp0   pgl   vdd   vdd  sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=40 m=40
XMP1K1 dp1   pgl   vdd   vdd  sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=18 m=18
XMP1K2 dp2   pgl   vdd   vdd  sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=26 m=26
XMP1K3 dp3   pgl   vdd   vdd  sky130_fd_pr__pfet_01v8     w=10  l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=37 m=37
* drain switches, width in proportion to the group (0.5 um a leg nfet at l 0.15, 4 um a leg pfet at l 0.15):
* 5-15 mV at 5 uA a leg, equal for every group; at 2 um a leg the UP legs' smaller Vsd took cp_top_code from 1.51
* to 1.97 % at ss. The base group's switch is always on, so that all 121 legs see one drop, and the replicas carry
* the same switch (XSNR, XSPR, XSNM). The UP switches were lvt pfets at l 0.35 (design review R31): at fs 90 C the
* kit puts that device's |Vth| near 0 V, so the off XSP3 (code 8) passed 16.5 uA of its legs' current to sp and
* UP read 4.5 % above DN; a standard pfet at l 0.15 leaks 2 nA/um there (0.26 uA/um as lvt) and passes as much
* on-current at every corner but ss and sf -40 C (7-11 % less there)
XSN0   sn    vdd   dn0   vss  sky130_fd_pr__nfet_01v8     w=5   l=0.15 ad=1.45 as=1.45  pd=10.58 ps=10.58 mult=4 m=4   $ 20 um
XSN1   sn    k1    dn1   vss  sky130_fd_pr__nfet_01v8     w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  mult=2 m=2   $ 9 um
XSN2   sn    k2    dn2   vss  sky130_fd_pr__nfet_01v8     w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 mult=2 m=2  $ 13 um
XSN3   sn    k3    dn3   vss  sky130_fd_pr__nfet_01v8     w=4.625 l=0.15 ad=1.341 as=1.341 pd=9.83 ps=9.83 mult=4 m=4  $ 18.5 um
XSP0   sp    vss   dp0   vdd  sky130_fd_pr__pfet_01v8     w=10 l=0.15 ad=2.9  as=2.9   pd=20.58 ps=20.58 mult=16 m=16   $ 160 um
XSP1   sp    kb1   dp1   vdd  sky130_fd_pr__pfet_01v8     w=9  l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 mult=8 m=8   $ 72 um
XSP2   sp    kb2   dp2   vdd  sky130_fd_pr__pfet_01v8     w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 mult=16 m=16 $ 104 um
XSP3   sp    kb3   dp3   vdd  sky130_fd_pr__pfet_01v8     w=9.25 l=0.15 ad=2.683 as=2.683 pd=19.08 ps=19.08 mult=16 m=16 $ 148 um; lvt off: 16.5 uA at fs 90 C

*------------------------------------------------------------------------------------------------------------------
* cascodes and steering
*------------------------------------------------------------------------------------------------------------------
XMN3   an    gn    sn    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.15 ad=2.9  as=2.9   pd=20.58 ps=20.58 mult=20 m=20 $ 800 uA at 0.15 V Vdsat
XMP3   ap    gp    sp    vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 ad=2.9  as=2.9   pd=20.58 ps=20.58 mult=40 m=40 $ 800 uA at 0.15 V Vdsat
* Booster outputs held by 1.8 pF each: the steering edges kick the cascode gates through Cgd, and a 10 uA
* booster cannot slew them back within a pulse.
XCGN   gn    vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1                                                         $ 1.8 pF
XCGNX  gnx   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1                                                         $ matches gn
XCGP   vdd   gp   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1
XCGPX  vdd   gpx  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1
* each side steers to out or to nd through equal gates, so its drain sees one charge either way. The UP pfets sit
* in their own n-well on ap (design review R27): in the vdd well, at out 0.85 V and ap 1.05 V, their body effect
* took |Vtp| to 0.84 / 0.91 / 0.98 V at ss / tt / ff, so while the gates crossed neither UP switch conducted, ap
* charged and that charge drained to nd after the pulse (UP lost about 40 ps of each pulse, DN about 9); with
* source and well on ap the kit gives |Vtp| 0.71 / 0.79 / 0.89 V, and the well adds about 20-30 fF on ap. spe at
* code 8, out 0.45 / 0.85 / 1.25 V (fb late positive), all switches 16 um with the UP wells: tt -5.6 / +21.4 /
* -11.9, ss -11.1 / +10.4 / -18.0, ff -1.0 / +17.5 / -3.6 ps; all 8 um: tt -3.7 / +8.9 / +2.4, ss -6.6 / +5.2 /
* +1.3, ff -1.9 / +17.3 / -0.5 ps, but the UP current fell 21.7 % from 0.45 to 1.25 V at code 15 at ss (the 8 um
* pfet's drop at 800 uA); as drawn, UP pfets 16 um and the other six 8 um: tt +1.4 / +10.8 / -1.7, ss +0.1 / +6.1
* / -5.1, ff +1.6 / +20.6 / -0.5 ps, cp_top_code 1.12 % at ss (half the nfet gate: less channel charge and drain
* on ap and an, less load on the drivers)
XSUON  out   upl   ap    vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
XSUOP  out   upbl  ap    ap   sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=2 m=2   $ own well on ap (R27); 16 um: its drop at code 15, 1.25 V
XSUDN  nd    upbl  ap    vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
XSUDP  nd    upl   ap    ap   sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=2 m=2   $ own well on ap (R27); 16 um: its drop at code 15, 1.25 V
XSDON  out   dnl   an    vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
XSDOP  out   dnbl  an    vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
XSDDN  nd    dnbl  an    vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
XSDDP  nd    dnl   an    vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 8 um: tt mid-window +10.8 ps (+21.4 at 16 um)
* local drivers: one inverter on each detector output; 2/4 um gave 80 ps edges, so the switches spent most of
* the overlap pulse in transition. UP drivers with faster falls than rises (nfet 12 / pfet 12 um, then 16 / 8 um)
* took ff mid-window from +17.3 to +26.7 and +43.3 ps and ss at 1.25 V to -15.2 ps: not kept
XIU1N  upl   upb   vss   vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ 49-51 ps rising, 38-40 falling (10-90 %) at the switch gates, extraction, tt
XIU1P  upl   upb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64 as=4.64  pd=32.58 ps=32.58 mult=1 m=1   $ 2x for balance
XIU2N  upbl  up    vss   vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1
XIU2P  upbl  up    vdd   vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64 as=4.64  pd=32.58 ps=32.58 mult=1 m=1
XID1N  dnl   dnb   vss   vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1
XID1P  dnl   dnb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64 as=4.64  pd=32.58 ps=32.58 mult=1 m=1
XID2N  dnbl  dn    vss   vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1
XID2P  dnbl  dn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64 as=4.64  pd=32.58 ps=32.58 mult=1 m=1

*------------------------------------------------------------------------------------------------------------------
* booster n (gn): pfet pair folded into nfet sinks, bulk-driven common-gate pfets (reference, Section 2.2)
*------------------------------------------------------------------------------------------------------------------
XBNT   nts   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=6 m=6   $ 30 uA tail: gm for the gain that low R costs
XBN1   nf1   sn    nts   nts  sky130_fd_pr__pfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ 20 um2: offset about 1 mV
XBN2   nf2   rn    nts   nts  sky130_fd_pr__pfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1
XBNF1  nf1   ncm   vss   vss  sky130_fd_pr__nfet_01v8     w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58  ps=9.58  mult=1 m=1   $ w/l 3: Vgs at the common mode; long for offset
XBNF2  nf2   ncm   vss   vss  sky130_fd_pr__nfet_01v8     w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58  ps=9.58  mult=1 m=1
XBN5   gn    vcn   nf1   vss  sky130_fd_pr__nfet_01v8     w=5   l=0.5 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=1 m=1   $ cascode
XBN6   gnx   vcn   nf2   vss  sky130_fd_pr__nfet_01v8     w=5   l=0.5 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=1 m=1
XRNT1  vdd   nq1   vss  sky130_fd_pr__res_high_po_0p35 l=14                                                             $ 15 kohm: bulk drive degenerated by 1 + gm Rs only
XRNT2  vdd   nq2   vss  sky130_fd_pr__res_high_po_0p35 l=14
XBN7   gn    vcp2  nq1   wnb  sky130_fd_pr__pfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ own well wnb, fed from gnx; l 2 for ro
XBN8   gnx   vcp2  nq2   wna  sky130_fd_pr__pfet_01v8_lvt w=10  l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ own well wna, fed from gn
* well straps: no DC drop; the bench breaks the bulk loop here
XRNSA  tna   wna   vss  sky130_fd_pr__res_high_po_0p35 l=2                                                              $ 3 kohm
XRNSB  tnb   wnb   vss  sky130_fd_pr__res_high_po_0p35 l=2
* dividers, 0.8 Mohm, k = 277/800 = 0.35; linear poly so k holds over the res corners. Dividers and sense resistors
* low against the transistors' output resistance set most of gn's resistance, so L moves less with the p/n skew:
* L at sf -40 C 1.15 x tt (1.24 x with 2.4 and 3 Mohm). 0.8 Mohm, not lower: k stays well below 0.5, so a swapped
* divider (1 - k) still latches
XRNA1  gn    tna   vss  sky130_fd_pr__res_high_po_0p35 l=523                                                            $ R1
XRNA2  tna   vdd   vss  sky130_fd_pr__res_high_po_0p35 l=277                                                            $ R2
XRNB1  gnx   tnb   vss  sky130_fd_pr__res_high_po_0p35 l=523
XRNB2  tnb   vdd   vss  sky130_fd_pr__res_high_po_0p35 l=277
XRNC1  gn    ncm   vss  sky130_fd_pr__res_high_po_0p35 l=500                                                            $ 0.5 Mohm common-mode sense
XRNC2  gnx   ncm   vss  sky130_fd_pr__res_high_po_0p35 l=500
* 0.1 pF across each sense resistor: its zero holds the common-mode loop with the poly's capacitance spread
* along its length (with 3 Mohm drawn in segments, the loop rang at 2.4 MHz after a push; the kit's model puts it
* at the ends)
XCNC1  gn    ncm  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1                                                          $ 0.1 pF
XCNC2  gnx   ncm  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1

*------------------------------------------------------------------------------------------------------------------
* booster p (gp): nfet pair folded into resistors, bulk-driven common-gate pfets, common-mode feedback
*------------------------------------------------------------------------------------------------------------------
XBPT   pts   i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4   $ 20 uA tail: gm; 30 uA railed gp (below)
XBP1   pf1   sp    pts   vss  sky130_fd_pr__nfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ 20 um2
XBP2   pf2   rp    pts   vss  sky130_fd_pr__nfet_01v8     w=20  l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1
XRPF1  vdd   pf1   vss  sky130_fd_pr__res_high_po_0p35 l=9                                                              $ 10 kohm folding
XRPF2  vdd   pf2   vss  sky130_fd_pr__res_high_po_0p35 l=9
XBP5   gp    vcp2  pf1   wpb  sky130_fd_pr__pfet_01v8_lvt w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ own well wpb, fed from gpx; l 2 for ro
XBP6   gpx   vcp2  pf2   wpa  sky130_fd_pr__pfet_01v8_lvt w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1 m=1   $ own well wpa, fed from gp
XBP9   gp    pcmo  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=3 m=3   $ sink, 3x the CMFB diode
XBP10  gpx   pcmo  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=3 m=3
XRPSA  tpa   wpa   vss  sky130_fd_pr__res_high_po_0p35 l=2                                                              $ well strap
XRPSB  tpb   wpb   vss  sky130_fd_pr__res_high_po_0p35 l=2
* dividers 0.4 Mohm and sense 0.5 Mohm, low against the transistors, as the n booster's: L at sf -40 C 1.25 x tt
* (1.52 x with 2.4 and 3 Mohm); k = 138/400 = 0.345: L about 0.51 at tt. With the UP side out of its compliance
* (code 15, out 1.25 V at sf -40 C) the common-mode loop holds gp + gpx = 2 vgpr: gpx's ceiling (its folding node)
* sets gp's floor, 0.25 V with the 20 uA tail (0.14 V with 30 uA, within 0.15 V of the rail)
XRPA1  gp    tpa   vss  sky130_fd_pr__res_high_po_0p35 l=262                                                         $ R1
XRPA2  tpa   vdd   vss  sky130_fd_pr__res_high_po_0p35 l=138                                                         $ R2
XRPB1  gpx   tpb   vss  sky130_fd_pr__res_high_po_0p35 l=262
XRPB2  tpb   vdd   vss  sky130_fd_pr__res_high_po_0p35 l=138
XRPC1  gp    pcm   vss  sky130_fd_pr__res_high_po_0p35 l=500                                                         $ 0.5 Mohm common-mode sense
XRPC2  gpx   pcm   vss  sky130_fd_pr__res_high_po_0p35 l=500
XCPC1  gp    pcm  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1                                                          $ 0.1 pF, as the n booster's
XCPC2  gpx   pcm  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1
* common-mode reference vgpr: replica of one XMP3 finger at 10 uA (code 8), its source at vdd - 0.2 V
XRGP   vdd   gps   vss  sky130_fd_pr__res_high_po_0p35 l=19                                                             $ 20 kohm: 0.2 V at 10 uA
XMP3R  vgpr  vgpr  gps   vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 ad=2.9  as=2.9   pd=20.58 ps=20.58 mult=1 m=1   $ one XMP3 finger
XMGPS  vgpr  i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ 10 uA
* common-mode amplifier: pcm above vgpr -> more sink current
XBPCT  pct   i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=2 m=2   $ 10 uA tail
XBPC1  pcd   pcm   pct   vss  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XBPC2  vdd   vgpr  pct   vss  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XBPCD  pcd   pcd   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XBPCM  pcmo  pcd   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 1:1 into the diode
XBPCN  pcmo  pcmo  vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ low-impedance node: one pole at gp

*------------------------------------------------------------------------------------------------------------------
* dummy-node buffer: nd follows out, class AB (the whole Icp passes nd while one side is on)
*------------------------------------------------------------------------------------------------------------------
* input pairs, 25 uA tails
XBFNT  bf_tn i_ota vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=5 m=5   $ 25 uA
XBFN1  bf_fa nd    bf_tn vss  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58 ps=32.58 mult=1 m=1   $ wide: tail headroom at 0.45 V
XBFN2  bf_fb out   bf_tn vss  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58 ps=32.58 mult=1 m=1
XBFPT  bf_tp pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=5 m=5   $ 25 uA
XBFP1  bf_ga nd    bf_tp bf_tp sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ bottom of the window
XBFP2  bf_gb out   bf_tp bf_tp sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1
* summing branches: 30 uA tops, pfet cascodes on pb, cascoded nfet mirror; cascodes l=1, as their drains sit
* at different voltages and set the offset of nd
XBFT1  bf_fa pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=6 m=6   $ 30 uA: above one pair's 25
XBFT2  bf_fb pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=6 m=6
XBFC1  bf_ha pb    bf_fa vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=1 m=1
XBFC2  bf_gp pb    bf_fb vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=1 m=1
XBFD1  bf_ha bf_vcn bf_ga vss sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=1 m=1
XBFD2  bf_gn bf_vcn bf_gb vss sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=1 m=1
XBFM1  bf_ga bf_ha vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XBFM2  bf_gb bf_ha vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XBFVNS bf_vcn pb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ 5 uA
XBFVCN bf_vcn bf_vcn vss vss  sky130_fd_pr__nfet_01v8     w=1   l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1 m=1   $ 0.87 V: mirror drains near 0.2 V
* floating class-AB control; wide, so it passes tens of uA into the far gate in a hard step
XBFFP  bf_gn bf_vfp bf_gp bf_gp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1
XBFFN  bf_gp bf_vfn bf_gn vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
* class-AB stacks, 5 uA each: translinear loop sets about 45 uA in the output pair
XBFAPS bf_vfp i_ota vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XBFAP1 bf_ap bf_ap vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.35 ad=1.45 as=1.45  pd=10.58 ps=10.58 mult=10 m=10 $ output replica
XBFAP2 bf_vfp bf_vfp bf_ap bf_ap sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ floating-device replica
XBFANS bf_vfn pb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XBFAN2 bf_vfn bf_vfn bf_an vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XBFAN1 bf_an bf_an vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3   l=0.35 ad=0.87 as=0.87  pd=6.58  ps=6.58  mult=10 m=10
* push-pull output: 900 uA with 0.3 V of gate swing, 0.45 V of headroom at 1.71 V
XBFOP  nd    bf_gp vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5   l=0.35 ad=1.45 as=1.45  pd=10.58 ps=10.58 mult=36 m=36 $ 180 um
XBFON  nd    bf_gn vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3   l=0.35 ad=0.87 as=0.87  pd=6.58  ps=6.58  mult=36 m=36 $ 108 um
XBFCP  bf_gp nd   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1 m=1                                                      $ Miller, 0.4 pF; fast path in a step
XBFCN  bf_gn nd   sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1 m=1
XBFCH  nd    vss  sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 mult=2 m=2                                                  $ 2 pF hold; units within the generator's 30 um

*------------------------------------------------------------------------------------------------------------------
* calibration preset: pre ties out to a 0.5 vdd ladder tap
*------------------------------------------------------------------------------------------------------------------
XPIN   preb  pre   vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  mult=1 m=1
XPIP   preb  pre   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1
XPH    lt    preb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32  pd=16.58 ps=16.58 mult=1 m=1   $ ladder on
XRL1   lt    tap   vss  sky130_fd_pr__res_high_po_0p35 l=19                                                             $ 2 x 20 kohm: tau 0.5 us on 47 pF
XRL2   tap   lb    vss  sky130_fd_pr__res_high_po_0p35 l=19
XPF    lb    pre   vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1
XPTN   out   pre   tap   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58  pd=4.58  ps=4.58  mult=1 m=1   $ transmission gate
XPTP   out   preb  tap   vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16 as=1.16  pd=8.58  ps=8.58  mult=1 m=1

.ends norva_cp
