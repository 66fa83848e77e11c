NORVA cp_start bench
*------------------------------------------------------------------------------------------------------------------
* cp_start.sp: pump and bias from a supply ramp, unlatched start
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_cp.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param tr=1u
.param trel={tr+1u}
.param ton={trel+10u}
.csparam vddc={vdd}
.option method=trap

*------------------------------------------------------------------------------------------------------------------
* supply ramp 0 -> vdd in tr; pd released 1 us after; UP alone from ton, DN alone from ton + 1 us
*------------------------------------------------------------------------------------------------------------------
Vdd    vdd   0  dc {vdd}  PWL(0 0 {tr} {vdd})
Vpdb   pdin  0  dc {vdd}  PWL(0 0 {trel} 0 {trel+100p} {vdd})
Vupc   upc   0  dc 0      PWL(0 0 {ton} 0 {ton+100p} {vdd} {ton+1u} {vdd} {ton+1u+100p} 0)
Vdnc   dnc   0  dc 0      PWL(0 0 {ton+1u} 0 {ton+1u+100p} {vdd} {ton+2u} {vdd} {ton+2u+100p} 0)
XIPD   pdin  0 0 vdd vdd pd   sky130_fd_sc_hd__inv_2
XIU    upc   0 0 vdd vdd upb  sky130_fd_sc_hd__inv_2
XIUB   upb   0 0 vdd vdd up   sky130_fd_sc_hd__inv_2
XID    dnc   0 0 vdd vdd dnb  sky130_fd_sc_hd__inv_2
XIDB   dnb   0 0 vdd vdd dn   sky130_fd_sc_hd__inv_2
* code 8 (t3 high), preset off
XIT0   vdd   0 0 vdd vdd t0   sky130_fd_sc_hd__inv_2
XIT1   vdd   0 0 vdd vdd t1   sky130_fd_sc_hd__inv_2
XIT2   vdd   0 0 vdd vdd t2   sky130_fd_sc_hd__inv_2
XIT3   0     0 0 vdd vdd t3   sky130_fd_sc_hd__inv_2
XIP    vdd   0 0 vdd vdd pre  sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------------------------------------------
* bias and its other users, pump, filter, the source that holds out
*------------------------------------------------------------------------------------------------------------------
Xb     vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV    i_vco  i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=4 m=4   $ oscillator's diode
XDD    i_div  i_div 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ divider's diode
XDB    i_buf  i_buf 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ buffer's diode
X1     vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre outp norva_cp
Vsn    outp out 0                                                                                       $ the pump's own current
Xlf    out 0 norva_lf
Vo     out 0 dc 0.9 PWL(0 0 {tr} 0.9)                                                            $ out rises with the supply

.control
set width=250
*------------------------------------------------------------------------------------------------------------------
* DC reference at full supply: booster and mirror gates with both sides to nd, UP alone, DN alone
*------------------------------------------------------------------------------------------------------------------
op
set pop = $curplot
let dcv = vector(6)
set k = 0
foreach n gn gnx gp gpx ng pg
  let dcv[$k] = v(x1.$n)
  let k = $k + 1
  set k = "$&k"
end
alter vupc dc = $&vddc
op
let x = i(vsn)
set dc_up = "$&x"
alter vupc dc = 0
alter vdnc dc = $&vddc
op
let x = -i(vsn)
set dc_dn = "$&x"
alter vdnc dc = 0

*------------------------------------------------------------------------------------------------------------------
* ramps of 1 and 100 us: booster and mirror gates within 50 mV and UP, DN within 3 % of DC;
* settled when every one of them stays within 10 mV of its final value
*------------------------------------------------------------------------------------------------------------------
set ok = 1
foreach r 1 100
  let x = $r*1e-6
  alterparam tr = $&x
  let x = $r*1e-6 + 1e-6
  alterparam trel = $&x
  let x = $r*1e-6 + 11e-6
  alterparam ton = $&x
  reset
  let t0 = $r*1e-6 + 1e-6
  let t1 = t0 + 10e-6
  let tstop = t1 + 2.1e-6
  set t0v = "$&t0"
  set t1v = "$&t1"
  tran 5n $&tstop 0 20n
  let w0 = (time gt $t1v - 0.5e-6) & (time lt $t1v)
  let wu = (time gt $t1v + 0.5e-6) & (time lt $t1v + 1e-6)
  let wd = (time gt $t1v + 1.5e-6) & (time lt $t1v + 2e-6)
  let iu = mean(i(vsn)*wu)/mean(wu)
  let id = -mean(i(vsn)*wd)/mean(wd)
  let eu = 100*abs(iu/$dc_up - 1)
  let ed = 100*abs(id/$dc_dn - 1)
  echo "up_err_pct_{$r}us = $&eu"
  echo "dn_err_pct_{$r}us = $&ed"
  if (eu gt 3) | (ed gt 3)
    set ok = 0
  end
  let dcv = {$pop}.dcv
  let e = 0*time
  set k = 0
  foreach n gn gnx gp gpx ng pg
    let fin = mean(v(x1.$n)*w0)/mean(w0)
    if abs(fin - dcv[$k]) gt 0.05
      set ok = 0
    end
    let x = abs(v(x1.$n) - fin)
    let e = e + (x - e)*(x gt e)
    let k = $k + 1
    set k = "$&k"
  end
  let ts = 1e6*(vecmax(time*(e gt 0.01)*(time lt $t1v)) - $t0v)
  echo "settle_{$r}us_us = $&ts"
end
echo "start_ok = $ok"
.endc
.end
