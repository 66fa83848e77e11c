PFD bench: overlap pulse, lead and lag pulse widths, output skew and supply current of norva_pfd
* Three copies of the PFD, each with its own supply: ref leading fb by 200 ps, fb leading ref by 200 ps,
* and aligned. ref and fb are ideal 125 MHz pulses through kit inverters (sky130_fd_sc_hd__inv_2) for a
* real source impedance and real edges. Each output drives 20 fF, the estimate of the pump's switch gates
* (norva_cp is not drawn yet). Figures come from the third reference cycle (16.5-25 ns), after start-up.
.include ../spice/norva_pfd.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option method=trap

* supplies: vclk feeds the input inverters only, so supply_ua counts the PFD alone
Vclk vclk 0 {vdd}
Vdd_l vdd_l 0 {vdd}
Vdd_g vdd_g 0 {vdd}
Vdd_a vdd_a 0 {vdd}
* en low for the first 0.5 ns resets both flip-flops, as the logic does before it enables the PFD; without it
* the start state is the operating point's, and a constant phase offset can pair each edge with the wrong one
Ven en 0 PWL(0 0 0.5n 0 0.55n {vdd})

* ideal pulses, inverted by the kit inverters: the falling source edge is the rising clock edge.
* Edges at 1 ns + k*8 ns; the later input of the lead and lag cases comes 200 ps after.
Vr0 sr0 0 PULSE({vdd} 0 1n 50p 50p 3.95n 8n)
Vr2 sr2 0 PULSE({vdd} 0 1.2n 50p 50p 3.95n 8n)

* case l: ref leads fb by 200 ps
Xirl sr0 0 0 vclk vclk ref_l sky130_fd_sc_hd__inv_2
Xifl sr2 0 0 vclk vclk fb_l sky130_fd_sc_hd__inv_2
Xl vdd_l 0 ref_l fb_l en up_l upb_l dn_l dnb_l norva_pfd
* case g: fb leads ref by 200 ps
Xirg sr2 0 0 vclk vclk ref_g sky130_fd_sc_hd__inv_2
Xifg sr0 0 0 vclk vclk fb_g sky130_fd_sc_hd__inv_2
Xg vdd_g 0 ref_g fb_g en up_g upb_g dn_g dnb_g norva_pfd
* case a: aligned
Xira sr0 0 0 vclk vclk ref_a sky130_fd_sc_hd__inv_2
Xifa sr0 0 0 vclk vclk fb_a sky130_fd_sc_hd__inv_2
Xa vdd_a 0 ref_a fb_a en up_a upb_a dn_a dnb_a norva_pfd

* loads: 20 fF on every output (estimate of the pump's switch gates)
Cupl up_l 0 20f
Cubl upb_l 0 20f
Cdnl dn_l 0 20f
Cdbl dnb_l 0 20f
Cupg up_g 0 20f
Cubg upb_g 0 20f
Cdng dn_g 0 20f
Cdbg dnb_g 0 20f
Cupa up_a 0 20f
Cuba upb_a 0 20f
Cdna dn_a 0 20f
Cdba dnb_a 0 20f

.control
tran 1p 26n 0 2p
* half supply, from the supply itself (the deck's {vdd} is not visible inside .control)
meas tran vsup avg v(vdd_a) from=1n to=2n
let h = vsup/2
* every crossing starts at -1; a failed measure keeps that value and is caught below
let upl_r = -1
let upl_f = -1
let ubl_f = -1
let ubl_r = -1
let dng_r = -1
let dng_f = -1
let dbg_f = -1
let dbg_r = -1
let upa_r = -1
let upa_f = -1
let uba_f = -1
let uba_r = -1
let dna_r = -1
let dna_f = -1
let dba_f = -1
let dba_r = -1
meas tran upl_r when v(up_l)=h rise=1 td=16.5n
meas tran upl_f when v(up_l)=h fall=1 td=16.5n
meas tran ubl_f when v(upb_l)=h fall=1 td=16.5n
meas tran ubl_r when v(upb_l)=h rise=1 td=16.5n
meas tran dng_r when v(dn_g)=h rise=1 td=16.5n
meas tran dng_f when v(dn_g)=h fall=1 td=16.5n
meas tran dbg_f when v(dnb_g)=h fall=1 td=16.5n
meas tran dbg_r when v(dnb_g)=h rise=1 td=16.5n
meas tran upa_r when v(up_a)=h rise=1 td=16.5n
meas tran upa_f when v(up_a)=h fall=1 td=16.5n
meas tran uba_f when v(upb_a)=h fall=1 td=16.5n
meas tran uba_r when v(upb_a)=h rise=1 td=16.5n
meas tran dna_r when v(dn_a)=h rise=1 td=16.5n
meas tran dna_f when v(dn_a)=h fall=1 td=16.5n
meas tran dba_f when v(dnb_a)=h fall=1 td=16.5n
meas tran dba_r when v(dnb_a)=h rise=1 td=16.5n
* supply current of the aligned copy over one reference period (the locked case)
meas tran idd_a avg i(Vdd_a) from=17n to=25n
let ok = (upl_r gt 0) * (upl_f gt 0) * (ubl_f gt 0) * (ubl_r gt 0)
let ok = ok * (dng_r gt 0) * (dng_f gt 0) * (dbg_f gt 0) * (dbg_r gt 0)
let ok = ok * (upa_r gt 0) * (upa_f gt 0) * (uba_f gt 0) * (uba_r gt 0)
let ok = ok * (dna_r gt 0) * (dna_f gt 0) * (dba_f gt 0) * (dba_r gt 0)
if ok
  * overlap pulse: from the later rising edge to the earlier falling edge of up and dn, aligned inputs
  let t_on = upa_r
  if dna_r gt upa_r
    let t_on = dna_r
  end
  let t_off = upa_f
  if dna_f lt upa_f
    let t_off = dna_f
  end
  let reset_pulse_ps = (t_off - t_on) * 1e12
  let up_width_ps = (upl_f - upl_r) * 1e12
  let dn_width_ps = (dng_f - dng_r) * 1e12
  * skew: worst magnitude over both edges, in the leading case and the aligned case
  let skew_up_ps = abs(ubl_f - upl_r)
  if abs(ubl_r - upl_f) gt skew_up_ps
    let skew_up_ps = abs(ubl_r - upl_f)
  end
  if abs(uba_f - upa_r) gt skew_up_ps
    let skew_up_ps = abs(uba_f - upa_r)
  end
  if abs(uba_r - upa_f) gt skew_up_ps
    let skew_up_ps = abs(uba_r - upa_f)
  end
  let skew_up_ps = skew_up_ps * 1e12
  let skew_dn_ps = abs(dbg_f - dng_r)
  if abs(dbg_r - dng_f) gt skew_dn_ps
    let skew_dn_ps = abs(dbg_r - dng_f)
  end
  if abs(dba_f - dna_r) gt skew_dn_ps
    let skew_dn_ps = abs(dba_f - dna_r)
  end
  if abs(dba_r - dna_f) gt skew_dn_ps
    let skew_dn_ps = abs(dba_r - dna_f)
  end
  let skew_dn_ps = skew_dn_ps * 1e12
  * magnitude of (up width - dn width) with aligned inputs
  let updn_mismatch_ps = abs((upa_f - upa_r) - (dna_f - dna_r)) * 1e12
  let supply_ua = -idd_a * 1e6
  echo reset_pulse_ps = $&reset_pulse_ps
  echo up_width_ps = $&up_width_ps
  echo dn_width_ps = $&dn_width_ps
  echo skew_up_ps = $&skew_up_ps
  echo skew_dn_ps = $&skew_dn_ps
  echo updn_mismatch_ps = $&updn_mismatch_ps
  echo supply_ua = $&supply_ua
else
  echo pfd bench: an output crossing was not found: no figures printed
end
quit
.endc
.end
