NORVA build check
*------------------------------------------------------------------------------
* pll_op.sp: every block parsed and wired, 100 ps from the operating point
*------------------------------------------------------------------------------
* tt, 1.8 V, loop open (detector off), tank nodes 40 mV apart (.ic) as the
* loop bench starts them. Run by `make build`.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/norva_bias.spice
.include ../spice/norva_pfd.spice
.include ../spice/norva_cp.spice
.include ../spice/norva_lf.spice
.include ../spice/norva_vco.spice
.include ../spice/norva_coil.spice
.include ../spice/norva_div2.spice
.include ../spice/norva_div16.spice
.include ../spice/norva_obuf.spice
.include ../spice/norva_pll.spice
.param vdd=1.8

*------------------------------------------------------------------------------
* codes: detector off, preset off, band 7, trim 8, dividers reset, buffer on
*------------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vref  ref   0  0
Vpd   pd    0  0
Ven   pfd_en 0 0
Vpre  pre   0  0
Vt0   t0    0  0
Vt1   t1    0  0
Vt2   t2    0  0
Vt3   t3    0  {vdd}
Vb0   b0    0  {vdd}
Vb1   b1    0  {vdd}
Vb2   b2    0  {vdd}
Vb3   b3    0  0
Vrst  rstb  0  0
Voben oben  0  {vdd}
Xpll  vdd 0 ref pd pfd_en pre t0 t1 t2 t3 b0 b1 b2 b3 rstb oben ckp ckn fb vctrl  norva_pll
Cl1   ckp   0  20f
Cl2   ckn   0  20f
Cl3   fb    0  10f
.ic v(xpll.tp)=0.80 v(xpll.tn)=0.76 v(vctrl)=0.9 v(xpll.xlf.nrc)=0.9

.control
tran 5p 100p
let supply_ma = -i(vdd)[0]*1000
let vctrl_v = v(vctrl)[0]
print supply_ma vctrl_v
.endc
.end
