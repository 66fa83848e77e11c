NORVA spe bench
*------------------------------------------------------------------------------------------------------------------
* spe.sp: static phase error over the window, detector-and-pump gain
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_bias.spice
.include ../spice/norva_pfd.spice
.include ../spice/norva_cp.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 dly=-20p vc=0.85
.option method=trap reltol=1e-4                 $ net charge: a difference of two 75 fC pulses; 1e-3 left 3 fC a cycle
.option noinit                                  $ no listing of each run's initial solution

*------------------------------------------------------------------------------------------------------------------
* clocks: 125 MHz, 40 ps edges into kit clock buffers; fb offset by dly
*------------------------------------------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vddd   vddd  0  {vdd}
Vr     rs    0  PULSE(0 {vdd} 2n 40p 40p 3.96n 8n)
Vf     fs    0  PULSE(0 {vdd} {2n+dly} 40p 40p 3.96n 8n)
Xr     rs 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4
Xf     fs 0 0 vddd vddd fb  sky130_fd_sc_hd__clkbuf_4

*------------------------------------------------------------------------------------------------------------------
* logic through kit inverters: detector enabled at 1 ns, code 8 (untrimmed), preset off
*------------------------------------------------------------------------------------------------------------------
Ven    en_n  0  PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vt0    t0_n  0  {vdd}
Vt1    t1_n  0  {vdd}
Vt2    t2_n  0  {vdd}
Vt3    t3_n  0  0
Vpre   pre_n 0  {vdd}
Xen    en_n  0 0 vddd vddd en  sky130_fd_sc_hd__inv_2
Xt0    t0_n  0 0 vddd vddd t0  sky130_fd_sc_hd__inv_2
Xt1    t1_n  0 0 vddd vddd t1  sky130_fd_sc_hd__inv_2
Xt2    t2_n  0 0 vddd vddd t2  sky130_fd_sc_hd__inv_2
Xt3    t3_n  0 0 vddd vddd t3  sky130_fd_sc_hd__inv_2
Xpre   pre_n 0 0 vddd vddd pre sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------------------------------------------
* bias and its other users, detector, pump, filter
*------------------------------------------------------------------------------------------------------------------
Xb     vdd 0 0 i_vco i_div i_buf i_ota i_cp norva_bias
XDv    i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=1 m=1 $ oscillator's diode
XDd    i_div i_div 0   0   sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ divider's diode
XDb    i_buf i_buf 0   0   sky130_fd_pr__nfet_01v8     w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ buffer's diode
Xpfd   vdd 0 ref fb en up upb dn dnb norva_pfd
Xcp    vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Vsense out vctrl 0                                                                                    $ net charge into the filter
Xlf    vctrl 0 norva_lf
* Varactor wells on vctrl: 1.2 pF (design review R17: 0.9-1.5 pF measured in oscillation), until the
* oscillator bench prints its own figure.
XCvar  vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mult=1 m=1

.ic v(vctrl)={vc} v(xlf.nrc)={vc}
* each run: tran 2p 80n 0 10p (in the control block), ending with the window; 20 ps steps moved the zeros by up to
* 0.26 ps and pd_gain by 1 %, so the 10 ps limit stays for every run whose charge is a difference of pulses
* (design notes, CI cost)

.control
*------------------------------------------------------------------------------------------------------------------
* at each out: net charge over five settled cycles (40-80 ns), zero by interpolation on the segment where it changes
* sign. The run at dly 0 comes first; the sign of its charge names the side of the zero, so only the run at -20 ps
* (charge positive) or +20 ps (otherwise) follows: the segment and the two runs that three runs at -20, 0 and
* +20 ps gave. Last pass (mv 0) at out 0.85 V: the zero -15 ps and +15 ps (local slope at lock), then a 1 ns
* offset for Icp (UP width grows 1:1 with it there). Each run starts from its own operating point; only the
* vectors read are saved, and each run's plot is dropped once read.
*------------------------------------------------------------------------------------------------------------------
save i(vsense) v(ref) v(fb)
set worst = 0
set failed = 0
foreach mv 450 850 1250 0
  let x = $mv/1000
  if $mv = 0
    let x = 0.85
  end
  alterparam vc = $&x
  set klist = ( 2 1 3 )
  if $mv = 0
    set klist = ( 1 2 3 )
  end
  foreach k $klist
    let x = ($k - 2)*20e-12
    set tm = 10p
    if $mv = 0
      let x = $spe850 + ($k - 1.5)*30e-12
      if $k = 3
        let x = 1e-9
        * Icp: 1.9 pC of one sign, not a difference; 50 ps steps move it 0.07 %
        set tm = 50p
      end
    end
    let skip = 0
    if $mv > 0
      if $k = 1
        let skip = $q2 le 0
      end
      if $k = 3
        let skip = $q2 gt 0
      end
    end
    if skip = 0
      alterparam dly = $&x
      reset
      tran 2p 80n 0 $tm
      let q = 1e3
      let tr = 1e3
      let tf = 1e3
      meas tran q integ i(vsense) from=40n to=80n
      meas tran tr when v(ref)=0.9 rise=6
      meas tran tf when v(fb)=0.9 rise=6
      if (q = 1e3) | (tr = 1e3) | (tf = 1e3)
        set failed = 1
      end
      let x = tf - tr
      set off$k = "$&x"
      set q$k = "$&q"
      destroy all
    end
  end
  if $mv > 0
    if $q2 > 0
      let slo = ($q2 - $q1)/($off2 - $off1)
      let spe = $off2 - $q2/slo
    else
      let shi = ($q3 - $q2)/($off3 - $off2)
      let spe = $off2 - $q2/shi
    end
    let e = abs(spe)*1e12
    echo "spe_{$mv}_ps = $&e"
    if e gt $worst
      set worst = "$&e"
    end
    if $mv = 850
      set spe850 = "$&spe"
    end
  end
end

*------------------------------------------------------------------------------------------------------------------
* pd_gain: mean of the two sides' slopes per cycle about the zero, over Icp
*------------------------------------------------------------------------------------------------------------------
let icp = ($q3/5)/($off3 - $spe850)
let x = icp*1e6
echo "spe_icp_ua = $&x"
let gdn = (0 - $q1/5)/($spe850 - $off1)/icp
let gup = ($q2/5)/($off2 - $spe850)/icp
let pd_gain = (gdn + gup)/2
echo "pd_gain = $&pd_gain"
echo "pd_gain_dn_side = $&gdn"
echo "pd_gain_up_side = $&gup"
echo "spe_failed = $failed"
if $failed > 0
  set worst = 999
end
echo "static_phase_error_ps = $worst"
.endc
.end
