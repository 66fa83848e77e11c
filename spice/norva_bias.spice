*------------------------------------------------------------------------------
* norva_bias.spice: beta-multiplier bias and V/R pump reference
*------------------------------------------------------------------------------
.subckt norva_bias vdd vss pd i_vco i_div i_buf i_ota i_cp

*------------------------------------------------------------------------------
* power-down inverter (pdb low while powered down)
*------------------------------------------------------------------------------
XIP  pdb pd vdd vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 mult=1 m=1
XIN  pdb pd vss vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

*------------------------------------------------------------------------------
* beta-multiplier core: 20 uA a branch, 5 uA units
*------------------------------------------------------------------------------
* I = 2/(beta1 RB^2) (1 - 1/sqrt(4))^2. l = 4 throughout: the core moves
* 13 %/V with vdd (20 %/V at l = 2); 20 uA charges the outputs' 25 pF of
* gates in 1.75 us at ss 90 C.
XM1  n1 n1 vss vss  sky130_fd_pr__nfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4    $ diode, overdrive 0.15 V
XM2  n2 n1 nr  vss  sky130_fd_pr__nfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16  $ K = 4
XRB  nr vss vss     sky130_fd_pr__res_high_po_1p41  l=13.5                                                    $ 3.4 kohm, type of R_twin
XM3  n1 n2 vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4    $ overdrive 0.2 V
XM4  n2 n2 vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4    $ diode: every pfet output

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------
* st pulls n2 down until the core runs; then MSS holds st at vss.
XMSU st pd vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=20  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1  $ 0.5 uA pull-up
XMSS st n1 vss vss  sky130_fd_pr__nfet_01v8  w=8    l=4   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1 m=1 $ 5 uA: st at 9 mV
XMST n2 st vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1  $ 15 uA kick, no overshoot
XMSP st pd vss vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1 $ st low in power-down

*------------------------------------------------------------------------------
* power-down switches
*------------------------------------------------------------------------------
XSN1 n1 pd  vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ nfet gates off
XSP2 n2 pdb vdd vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ pfet gates off

*------------------------------------------------------------------------------
* outputs, 5 uA units of the core (l = 4, not cascoded: users' diodes move 0.5-0.8 V)
*------------------------------------------------------------------------------
XOV  i_vco n1 vss vss  sky130_fd_pr__nfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=20 m=20  $ sinks 100 uA
XOD  i_div n2 vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=10 m=10  $ 50 uA
XOB  i_buf n2 vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=10 m=10  $ 50 uA
XOO  i_ota n2 vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4    $ 20 uA

*------------------------------------------------------------------------------
* i_cp: (vdd/9)/R_twin, mirrored out 1:1
*------------------------------------------------------------------------------
XSD  dtop pd vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ opens the divider; drops 2.3 mV
* divider: nine equal xhigh units, 1.3 Mohm, 1.35 uA
XRD1 dtop d1   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD2 d1   d2   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD3 d2   d3   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD4 d3   d4   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD5 d4   d5   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD6 d5   d6   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD7 d6   d7   vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD8 d7   vref vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XRD9 vref vss  vss  sky130_fd_pr__res_xhigh_po_0p35  l=20
XCF  vref vss       sky130_fd_pr__cap_mim_m3_1  w=32 l=32 mult=1 m=1   $ 2 pF: 0.6 MHz pole on the divider
* R_twin: the loop filter's R (type, width, length, orientation)
XRT  x vss vss      sky130_fd_pr__res_high_po_1p41  l=33.5               $ 8.0 kohm
* amplifier: pfet pair (inputs at 0.2 V), nfet mirror load
XAT  na  n2   vdd vdd  sky130_fd_pr__pfet_01v8  w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1  $ tail, one unit
XAA  nda vref na  vdd  sky130_fd_pr__pfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1  $ offset ~1 mV: 0.5 % of Icp
XAB  g   x    na  vdd  sky130_fd_pr__pfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XLA  nda nda  vss vss  sky130_fd_pr__nfet_01v8  w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1 m=1  $ nda near the follower's gate
XLB  g   nda  vss vss  sky130_fd_pr__nfet_01v8  w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1 m=1
XCC  g   vss           sky130_fd_pr__cap_mim_m3_1  w=22 l=22 mult=1 m=1                                      $ 1 pF: dominant pole
XF   ncp g    x   vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ follower; lvt keeps g in range
XCD  ncp ncp  vdd vdd  sky130_fd_pr__pfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ V/R leg diode, 3.1 uA a unit
XCO  i_cp ncp vdd vdd  sky130_fd_pr__pfet_01v8  w=8  l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ i_cp, 25 uA at tt
XSG  g   pd   vss vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ follower off in power-down
XSC  ncp pdb  vdd vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ mirror off in power-down

*------------------------------------------------------------------------------
* wire loads (estimate)
*------------------------------------------------------------------------------
Cwiv i_vco vss  20f
Cwid i_div vss  20f
Cwib i_buf vss  20f
Cwio i_ota vss  20f
Cwic i_cp  vss  20f
Cwpd pd    vss  10f

.ends norva_bias
