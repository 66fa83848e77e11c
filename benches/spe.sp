NORVA spe bench
*------------------------------------------------------------------------------------------------------------------
* spe.sp: static phase error over the window, detector-and-pump gain
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_bias.spice
.include ../spice/norva_pfd.spice
.include ../spice/norva_cp.spice
.include ../spice/norva_lf.spice
.include ../spice/norva_div16.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 dly=0 vc=0.85 b0=0 b1=0 b2=0 b3=1
.option method=trap reltol=1e-4                 $ net charge: a difference of two 75 fC pulses; 1e-3 left 3 fC a cycle
.option noinit                                  $ no listing of each run's initial solution

*------------------------------------------------------------------------------------------------------------------
* clocks with the edges they have in the loop (design review R30): ref from a kit clock buffer, as the loop bench
* drives it; fb from the divider itself (norva_div16: its output buffer, its wire load and the logic's input), clocked
* at 2 GHz and released from reset dly later than ref's timing. fb's offset is read from the crossings, never
* taken from dly: the divider's own delay moves with the corner.
*------------------------------------------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vddd   vddd  0  {vdd}
Vr     rs    0  PULSE(0 {vdd} 6.25n 40p 40p 3.96n 8n)
Xr     rs 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4
Vck    ck    0  PULSE(0 {vdd} {1.3n+dly} 30p 30p 220p 500p)
Vrs    rsb   0  PWL(0 0 {2n+dly} 0 {2.05n+dly} {vdd})
Xdiv   vdd 0 ck rsb fb norva_div16
Xfbl   fb 0 0 vddd vddd fb_l sky130_fd_sc_hd__inv_2                                                   $ the logic's input

*------------------------------------------------------------------------------------------------------------------
* logic through kit inverters: detector enabled at 1 ns, trim code b3..b0 (set in the control block), preset off
*------------------------------------------------------------------------------------------------------------------
Ven    en_n  0  PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vt0    t0_n  0  {vdd*(1-b0)}
Vt1    t1_n  0  {vdd*(1-b1)}
Vt2    t2_n  0  {vdd*(1-b2)}
Vt3    t3_n  0  {vdd*(1-b3)}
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
* At each trim code (8, untrimmed, and the lowest code of the logic's trim table) and each out: net charge over five
* settled cycles (40-80 ns), and its zero by interpolation between two offsets, the first at the zero found last,
* the second where the first one's charge and the code's nominal Icp put the zero (10-60 ps away). A zero that
* falls over 5 ps outside its segment gets a third run there, and the two nearest runs give it. fb's offset is read from the crossings; dly
* moves it one for one (d0 = offset - dly, from every run). Last, at code 8 and out 0.85 V: the zero -15 ps and
* +15 ps (local slope at lock), then a 1 ns offset for Icp (UP width grows 1:1 with it there). Each run starts from
* its own operating point; only the vectors read are saved, and each run's plot is dropped once read.
*------------------------------------------------------------------------------------------------------------------
save i(vsense) v(ref) v(fb)
set worst = 0
set failed = 0
set d0 = 0
set zc = 0
* codes: 8 (untrimmed) and 3, the lowest code of the logic's trim table (rtl/norva_trim_table.svh holds 3..5;
* rtl/gen_trim_table.py fails if the table goes below it), where the pump's fixed charge per edge is the largest
* time offset (design review R30); static_phase takes the worse
foreach code 8 3
  let cv = $code
  let bb = floor(cv/8)
  alterparam b3 = $&bb
  let cv = cv - 8*bb
  let bb = floor(cv/4)
  alterparam b2 = $&bb
  let cv = cv - 4*bb
  let bb = floor(cv/2)
  alterparam b1 = $&bb
  let cv = cv - 2*bb
  alterparam b0 = $&cv
  set cworst = 0
  set mvlist = ( 450 850 1250 )
  if $code = 8
    set mvlist = ( 450 850 1250 0 )
  end
  foreach mv $mvlist
    let x = $mv/1000
    if $mv = 0
      let x = 0.85
    end
    alterparam vc = $&x
    * targets: k 1 and 2 at the zero found last and 20 ps to the zero's side; k 3 only if the zero falls outside
    foreach k 1 2 3
      let run = 1
      if $mv gt 0
        if $k = 1
          let x = $zc
        end
        if $k = 2
          * at the zero that the code's nominal Icp (200 uA x 1.0968^code, five cycles) predicts from run 1, at
          * least 10 ps and at most 60 ps from it
          let st = 0 - $q1/(5*200e-6*exp($code*ln(1.0968)))
          if abs(st) lt 10e-12
            let st = 10e-12
            if $q1 gt 0
              let st = -10e-12
            end
          end
          if abs(st) gt 60e-12
            let st = 60e-12*st/abs(st)
          end
          let x = $off1 + st
        end
        if $k = 3
          let lo = $off1
          let hi = $off2
          if $off2 lt $off1
            let lo = $off2
            let hi = $off1
          end
          let s12 = ($q2 - $q1)/($off2 - $off1)
          let x = $off1 - $q1/s12
          let run = (x lt lo - 5e-12) | (x gt hi + 5e-12)
        end
        set tm = 10p
      else
        let x = $spe850 + ($k - 1.5)*30e-12
        set tm = 10p
        if $k = 3
          let x = 1e-9
          * Icp: 1.9 pC of one sign, not a difference; 50 ps steps move it 0.07 %
          set tm = 50p
        end
      end
      if run gt 0
        let y = x - $d0
        alterparam dly = $&y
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
        let y = x - y
        set d0 = "$&y"
        destroy all
      end
    end
    if $mv gt 0
      * the zero from runs 1 and 2, or from run 3 and the nearer of 1 and 2 where run 3 was made
      let oa = $off1
      let qa = $q1
      let ob = $off2
      let qb = $q2
      if run gt 0
        let oa = $off3
        let qa = $q3
        if abs($off1 - $off3) lt abs($off2 - $off3)
          let ob = $off1
          let qb = $q1
        end
      end
      let spe = oa - qa*(ob - oa)/(qb - qa)
      set zc = "$&spe"
      let e = abs(spe)*1e12
      let es = spe*1e12
      if $code = 8
        echo "spe_{$mv}_ps = $&e"
        echo "spe_{$mv}_signed_ps = $&es"
        if $mv = 850
          set spe850 = "$&spe"
        end
      else
        echo "spe_trim_{$mv}_ps = $&e"
        echo "spe_trim_{$mv}_signed_ps = $&es"
      end
      if e gt $cworst
        set cworst = "$&e"
      end
    end
  end
  if $code = 8
    echo "spe_code8_worst_ps = $cworst"
    *--------------------------------------------------------------------------------------------------------------
    * pd_gain: mean of the two sides' slopes per cycle about the zero, over Icp (code 8)
    *--------------------------------------------------------------------------------------------------------------
    let icp = ($q3/5)/($off3 - $spe850)
    let x = icp*1e6
    echo "spe_icp_ua = $&x"
    let gdn = (0 - $q1/5)/($spe850 - $off1)/icp
    let gup = ($q2/5)/($off2 - $spe850)/icp
    let pd_gain = (gdn + gup)/2
    echo "pd_gain = $&pd_gain"
    echo "pd_gain_dn_side = $&gdn"
    echo "pd_gain_up_side = $&gup"
    set zc = "$spe850"
  else
    echo "spe_trim_code = $code"
    echo "spe_trim_worst_ps = $cworst"
  end
  if $cworst gt $worst
    set worst = "$cworst"
  end
end
echo "spe_failed = $failed"
if $failed gt 0
  set worst = 999
end
echo "static_phase_error_ps = $worst"
.endc
.end
