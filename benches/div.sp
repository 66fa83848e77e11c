NORVA div bench
*------------------------------------------------------------------------------
* div.sp: norva_div2 from a driven tank, 3.5-5.2 GHz
*------------------------------------------------------------------------------
* Input: a driven tank, since the oscillator does not reach 4.6 GHz at every
* corner: each side a sine (0.4 V peak, the tank's common mode) behind the
* tank's loss resistance and capacitance (188 ohm // 2.1 pF, kit poly and MIM).
* Bias: norva_bias. Load: norva_div16, counting.
.include ../spice/norva_div2.spice
.include ../spice/norva_div16.spice
.include ../spice/norva_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fin=4.0e9
.option method=trap

*------------------------------------------------------------------------------
* supply and bias
*------------------------------------------------------------------------------
Vdd   vdd  0      {vdd}
Vsup  vdd  vdd_d  0                                  $ supply_ua: the block alone
Vpd   pd   0      0
Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp  norva_bias
* other bias outputs into their users' diodes
XDv   i_vco i_vco vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35  $ norva_vco
XDb   i_buf i_buf 0   0    sky130_fd_pr__nfet_01v8      w=4  l=0.5   $ norva_obuf
XDo   i_ota i_ota 0   0    sky130_fd_pr__nfet_01v8      w=4  l=1     $ norva_cp
XDc   i_cp  i_cp  0   0    sky130_fd_pr__nfet_01v8      w=4  l=1     $ norva_cp

*------------------------------------------------------------------------------
* driven tank
*------------------------------------------------------------------------------
Vp    sp   0  SIN({0.42*vdd} 0.4 {fin} 0 0 0)
Vn    sn   0  SIN({0.42*vdd} 0.4 {fin} 0 0 180)
XRp   sp   inp  0  sky130_fd_pr__res_high_po_5p73  l=2.1      $ 188 ohm: Q 10 tank, a side
XRn   sn   inn  0  sky130_fd_pr__res_high_po_5p73  l=2.1
XCp   sp   inp     sky130_fd_pr__cap_mim_m3_1  w=32 l=32 m=1    $ 2.1 pF: the tank's capacitance, a side
XCn   sn   inn     sky130_fd_pr__cap_mim_m3_1  w=32 l=32 m=1

*------------------------------------------------------------------------------
* block and load
*------------------------------------------------------------------------------
Xdiv  vdd_d 0 inp inn i_div o  norva_div2
Vrs   rsin 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
Xrs   rsin 0 0 vdd vdd rstb  sky130_fd_sc_hd__inv_2          $ div_rstb released at 0.2 ns
Xd16  vdd 0 o rstb fb  norva_div16
Cfb   fb   0  20f                                            $ norva_pfd and the logic

*------------------------------------------------------------------------------
* measures: 4.0 GHz (figures), 4.6 and 3.5 GHz (rows), 5.2 GHz (margin)
*------------------------------------------------------------------------------
* ok: o runs at fin/2 within 0.5 % over ten periods (rising edges 13-23)
.control
set r40 = 0
set r46 = 0
set r52 = 0
set r35 = 0
set r_fout = 0
set r_duty = 0
set r_isup = 0
foreach f 4.0e9 4.6e9 5.2e9 3.5e9
  alterparam fin = $f
  reset
  let fin = $f
  let tstep = 1/(fin*80)
  let tend = 50/fin
  tran $&tstep $&tend
  let vh = 0.5*v(vdd)[0]
  let tr13 = 0
  let tr23 = 0
  meas tran tr13 when v(o)=$&vh rise=13
  meas tran tr23 when v(o)=$&vh rise=23
  let fo = 0
  if (tr13 > 0) & (tr23 > tr13)
    let fo = 10/(tr23 - tr13)
  end
  let ok = (fo/(fin/2) gt 0.995)*(fo/(fin/2) lt 1.005)
  if $f = 4.0e9
    set r40 = "$&ok"
    let fog = fo/1e9
    set r_fout = "$&fog"
    * duty: the fall between rising edges 21 and 22
    foreach m r21 r22 f21 f22
      let t{$m} = 0
    end
    meas tran tr21 when v(o)=$&vh rise=21
    meas tran tr22 when v(o)=$&vh rise=22
    meas tran tf21 when v(o)=$&vh fall=21
    meas tran tf22 when v(o)=$&vh fall=22
    let tf = tf22
    if tf21 > tr21
      let tf = tf21
    end
    let duty = 0
    if (tr21 > 0) & (tr22 > tr21) & (tf > tr21)
      let duty = 100*(tf - tr21)/(tr22 - tr21)
    end
    set r_duty = "$&duty"
    let t10 = 10/fin
    meas tran isup avg i(vsup) from=$&t10 to=$&tend
    let isupu = isup*1e6
    set r_isup = "$&isupu"
  end
  if $f = 4.6e9
    set r46 = "$&ok"
  end
  if $f = 5.2e9
    set r52 = "$&ok"
  end
  if $f = 3.5e9
    set r35 = "$&ok"
  end
end
* fmax: the highest of 4.0, 4.6, 5.2 GHz below which every trial divides
let fmax = 4.0*$r40
let fmax = fmax + (4.6 - fmax)*$r40*$r46
let fmax = fmax + (5.2 - fmax)*$r40*$r46*$r52
echo "div2_fout_ghz = $r_fout"
echo "div2_duty_pct = $r_duty"
echo "div2_fmax_ghz = $&fmax"
echo "div2_ok_3p5 = $r35"
echo "div2_ok_4p6 = $r46"
echo "div2_ok_5p2 = $r52"
echo "supply_ua = $r_isup"
.endc
.end
