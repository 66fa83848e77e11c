NORVA obuf bench
*------------------------------------------------------------------------------
* obuf.sp: duty, skew, swing and supply of norva_obuf
*------------------------------------------------------------------------------
* Input: a driven tank, since the oscillator's range differs by corner: each
* side a sine (0.4 V peak, the tank's common mode) behind the tank's loss
* resistance and capacitance (188 ohm // 2.1 pF, kit poly and MIM).
* Bias: norva_bias. Loads: a sky130_fd_sc_hd__clkinv_4 and 20 fF of wire each.
.include ../spice/norva_obuf.spice
.include ../spice/norva_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fin=4.0e9
.option method=trap
.option noinit                                 $ no listing of initial solutions

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
Vddb  vddb 0  {vdd}                                  $ supply_ua: the buffer alone
Vddl  vddl 0  {vdd}
Rh1   vddl vh 10k                                    $ vdd/2 for the crossings
Rh2   vh   0  10k
Vpd   pd   0  0
Xbias vddl 0 pd i_vco i_div ibuf i_ota i_cp  norva_bias
* other bias outputs into their users' diodes
XDv   i_vco i_vco vddl vddl  sky130_fd_pr__pfet_01v8_lvt  w=10 l=0.35  $ norva_vco
XDd   i_div i_div 0    0     sky130_fd_pr__nfet_01v8      w=8  l=0.5   $ norva_div2
XDo   i_ota i_ota 0    0     sky130_fd_pr__nfet_01v8      w=4  l=1     $ norva_cp
XDc   i_cp  i_cp  0    0     sky130_fd_pr__nfet_01v8      w=4  l=1     $ norva_cp
Ven   enin 0  0
Xen   enin 0 0 vddl vddl en  sky130_fd_sc_hd__inv_2      $ oben high

*------------------------------------------------------------------------------
* driven tank
*------------------------------------------------------------------------------
Vtp   stp  0  SIN({0.42*vdd} 0.4 {fin} 0 0 0)
Vtn   stn  0  SIN({0.42*vdd} 0.4 {fin} 0 0 180)
XRtp  stp  inp  0  sky130_fd_pr__res_high_po_5p73  l=2.1     $ 188 ohm: Q 10 tank, a side
XRtn  stn  inn  0  sky130_fd_pr__res_high_po_5p73  l=2.1
XCtp  stp  inp     sky130_fd_pr__cap_mim_m3_1  w=32 l=32 m=1   $ 2.1 pF: the tank's capacitance, a side
XCtn  stn  inn     sky130_fd_pr__cap_mim_m3_1  w=32 l=32 m=1

*------------------------------------------------------------------------------
* block and loads
*------------------------------------------------------------------------------
Xdut  vddb 0 inp inn ibuf en ckp ckn  norva_obuf
Xlp   ckp 0 0 vddl vddl yp  sky130_fd_sc_hd__clkinv_4       $ the transmitters' clock inverter
Xln   ckn 0 0 vddl vddl yn  sky130_fd_sc_hd__clkinv_4
Cwp   ckp 0 20f                                            $ wire to the transmitters
Cwn   ckn 0 20f
Cyp   yp  0 20f                                            $ the inverters' own load
Cyn   yn  0 20f

*------------------------------------------------------------------------------
* measures: 4.00 GHz (figures), 3.65 and 4.35 GHz (duty)
*------------------------------------------------------------------------------
* The duty loops settle within 60 ns at every corner; eight cycles from 64 ns are
* read, and each run ends 10 periods after 64 ns. Steps: 50 a cycle (tool notes),
* a whole fraction of the period; 5 ps steps at 3.65 GHz (54.8 a cycle) moved
* the duty 0.08 % from 2 ps steps (design notes, CI cost).
.control
save v(ckp) v(ckn) v(vh) i(vddb)
let worst = 0
foreach f 4.0e9 3.65e9 4.35e9
  alterparam fin = $f
  reset
  let tm = 0.02/$f
  let tstop = 64e-9 + 10/$f
  tran 2p $&tstop 62n $&tm
  let per = 1/$f
  let ok = 1
  foreach s p n
    foreach e r f
      foreach k 1 9
        let t{$s}{$e}{$k} = -1
      end
    end
    meas tran t{$s}r1 when v(ck{$s})=v(vh) rise=1 from=64n
    meas tran t{$s}r9 when v(ck{$s})=v(vh) rise=9 from=64n
    meas tran t{$s}f1 when v(ck{$s})=v(vh) fall=1 from=64n
    meas tran t{$s}f9 when v(ck{$s})=v(vh) fall=9 from=64n
    let ok = ok*(t{$s}r1 gt 0)*(t{$s}r9 gt 0)*(t{$s}f1 gt 0)*(t{$s}f9 gt 0)
  end
  let dp = 0
  let dn = 0
  let sk = per
  if ok
    let per = (tpr9 - tpr1)/8
    * high time: first fall after the first rise, two cycles averaged
    foreach s p n
      let h{$s} = (t{$s}f1 + t{$s}f9 - t{$s}r1 - t{$s}r9)/2
      let h{$s} = h{$s} + per*(h{$s} lt 0)
      let d{$s} = 100*h{$s}/per
    end
    * skew: ckn's fall against ckp's rise, folded into half a period
    let sk = (tnf1 + tnf9 - tpr1 - tpr9)/2
    let sk = sk - per*(sk gt per/2) + per*(sk lt -per/2)
  else
    echo "obuf: an output did not toggle at $f Hz"
  end
  let worst = worst + (abs(dp - 50) - worst)*(abs(dp - 50) gt worst)
  let worst = worst + (abs(dn - 50) - worst)*(abs(dn - 50) gt worst)
  if $f = 4.0e9
    let skew_ps = 1e12*abs(sk)
    meas tran ppmax max v(ckp) from=64n to=66n
    meas tran ppmin min v(ckp) from=64n to=66n
    meas tran pnmax max v(ckn) from=64n to=66n
    meas tran pnmin min v(ckn) from=64n to=66n
    let swing_v = ppmax - ppmin
    let swing_v = swing_v + (pnmax - pnmin - swing_v)*((pnmax - pnmin) lt swing_v)
    meas tran iavg avg i(vddb) from=64n to=66n
    let supply_ua = -1e6*iavg
    let duty_ckp_pct = dp
    let duty_ckn_pct = dn
    foreach v duty_ckp_pct duty_ckn_pct skew_ps swing_v supply_ua
      let x = $v
      echo "$v = $&x"
    end
  end
  if $f = 3.65e9
    echo "duty_ckp_3g65_pct = $&dp"
    echo "duty_ckn_3g65_pct = $&dn"
  end
  if $f = 4.35e9
    echo "duty_ckp_4g35_pct = $&dp"
    echo "duty_ckn_4g35_pct = $&dn"
  end
end
echo "duty_err_max_pct = $&worst"
.endc
.end
