NORVA pfd bench
*------------------------------------------------------------------------------
* pfd.sp: overlap pulse, output skew and supply of norva_pfd
*------------------------------------------------------------------------------
* Three copies: ref leads fb by 200 ps (l), fb leads (g), aligned (a).
.include ../spice/norva_pfd.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option method=trap

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
Vclk  vclk  0  {vdd}                                 $ input drivers only
Vdd_l vdd_l 0  {vdd}
Vdd_g vdd_g 0  {vdd}
Vdd_a vdd_a 0  {vdd}                                 $ supply_ua: the aligned copy
Ven   en    0  PWL(0 0 0.1n 0 0.15n {vdd})           $ low first, as the logic resets; 0.85 ns to arm before ref

*------------------------------------------------------------------------------
* ref and fb: 125 MHz through kit inverters (rising clock at 1 ns + k 8 ns)
*------------------------------------------------------------------------------
Vr0   sr0   0  PULSE({vdd} 0 1n   50p 50p 3.95n 8n)
Vr2   sr2   0  PULSE({vdd} 0 1.2n 50p 50p 3.95n 8n)  $ 200 ps later
Xirl  sr0 0 0 vclk vclk ref_l  sky130_fd_sc_hd__inv_2
Xifl  sr2 0 0 vclk vclk fb_l   sky130_fd_sc_hd__inv_2
Xirg  sr2 0 0 vclk vclk ref_g  sky130_fd_sc_hd__inv_2
Xifg  sr0 0 0 vclk vclk fb_g   sky130_fd_sc_hd__inv_2
Xira  sr0 0 0 vclk vclk ref_a  sky130_fd_sc_hd__inv_2
Xifa  sr0 0 0 vclk vclk fb_a   sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* detectors, each output loaded by the pump's local driver (8/16 um inverter
* into its 32 um of switch gate, estimate 60 fF) and its wire (8 fF, estimate)
*------------------------------------------------------------------------------
.subckt ldrv in vdd
XN  o in 0   0   sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XP  o in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
Co  o 0 60f
Cw  in 0 8f
.ends ldrv
Xl  vdd_l 0 ref_l fb_l en up_l upb_l dn_l dnb_l  norva_pfd
Xg  vdd_g 0 ref_g fb_g en up_g upb_g dn_g dnb_g  norva_pfd
Xa  vdd_a 0 ref_a fb_a en up_a upb_a dn_a dnb_a  norva_pfd
XLul up_l  vclk ldrv
XLbl upb_l vclk ldrv
XLdl dn_l  vclk ldrv
XLel dnb_l vclk ldrv
XLug up_g  vclk ldrv
XLbg upb_g vclk ldrv
XLdg dn_g  vclk ldrv
XLeg dnb_g vclk ldrv
XLua up_a  vclk ldrv
XLba upb_a vclk ldrv
XLda dn_a  vclk ldrv
XLea dnb_a vclk ldrv

*------------------------------------------------------------------------------
* measures: second reference cycle, 8.5-17 ns
*------------------------------------------------------------------------------
.control
tran 1p 18n 0 2p
meas tran vsup avg v(vdd_a) from=1n to=2n
let h = vsup/2
let ok = 1
* crossings t_<output>_<case>_<edge>, preset to -1
foreach c l g a
  foreach s up upb dn dnb
    foreach e rise fall
      let t_{$s}_{$c}_{$e} = -1
      meas tran t_{$s}_{$c}_{$e} when v({$s}_{$c})=$&h {$e}=1 td=8.5n
      let ok = ok * (t_{$s}_{$c}_{$e} gt 0)
    end
  end
end
meas tran idd_a avg i(Vdd_a) from=9n to=17n
if ok
  * overlap pulse: later rise to earlier fall of up and dn, aligned
  let t_on = t_up_a_rise
  if t_dn_a_rise gt t_on
    let t_on = t_dn_a_rise
  end
  let t_off = t_up_a_fall
  if t_dn_a_fall lt t_off
    let t_off = t_dn_a_fall
  end
  let reset_pulse_ps = (t_off - t_on)*1e12
  let up_width_ps = (t_up_l_fall - t_up_l_rise)*1e12
  let dn_width_ps = (t_dn_g_fall - t_dn_g_rise)*1e12
  * skew: each output against its complement, both edges, leading and aligned
  foreach s up dn
    let skew_{$s}_ps = 0
    foreach c l g a
      let d1 = abs(t_{$s}b_{$c}_fall - t_{$s}_{$c}_rise)
      let d2 = abs(t_{$s}b_{$c}_rise - t_{$s}_{$c}_fall)
      let skew_{$s}_ps = skew_{$s}_ps + (d1*1e12 - skew_{$s}_ps)*(d1*1e12 gt skew_{$s}_ps)
      let skew_{$s}_ps = skew_{$s}_ps + (d2*1e12 - skew_{$s}_ps)*(d2*1e12 gt skew_{$s}_ps)
    end
  end
  let updn_width_diff_ps = abs((t_up_a_fall - t_up_a_rise) - (t_dn_a_fall - t_dn_a_rise))*1e12
  let supply_ua = -idd_a*1e6
  foreach f reset_pulse_ps up_width_ps dn_width_ps skew_up_ps skew_dn_ps updn_width_diff_ps supply_ua
    let v = $f
    echo "$f = $&v"
  end
else
  echo "pfd bench: an output crossing was not found; no figures"
end
quit
.endc
.end
