NORVA startup bench
*------------------------------------------------------------------------------
* startup.sp: norva_bias from a supply ramp
*------------------------------------------------------------------------------
* Runs 1, 2: norva_bias alone into its users' diodes, 1 us and 100 us ramps;
*   bias_settle_us: pd release to the last output current 2 % off its end value.
.include ../spice/norva_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tr=1u
.param trel=2u
.option method=trap xmu=0.45 klu
* xmu 0.45 damps trap ringing: at 0.5 the diode currents alternate by 6 %
* from step to step while every node voltage is steady

*------------------------------------------------------------------------------
* runs 1, 2: bias alone
*------------------------------------------------------------------------------
Vdda  vdda  0  PWL(0 0 {tr} {vdd})
Vsup  vdda  vddba 0
XDUT  vddba 0 pd i_vco i_div i_buf i_ota i_cp  norva_bias
Vpdb  pdin  0  PWL(0 0 {trel} 0 {trel+100p} {vdd})
XINV  pdin 0 0 vdda vdda pd  sky130_fd_sc_hd__inv_2   $ pd follows the ramp, falls at trel
XLV   nv nv vdda vdda  sky130_fd_pr__pfet_01v8  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ i_vco
Vav   nv    i_vco 0
Vad   i_div nd    0
XLD   nd nd 0 0        sky130_fd_pr__nfet_01v8  w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ i_div
Vab   i_buf nb    0
XLB   nb nb 0 0        sky130_fd_pr__nfet_01v8  w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ i_buf
Vao   i_ota no    0
XLO   no no 0 0        sky130_fd_pr__nfet_01v8  w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ i_ota
Vac   i_cp  nc    0
XLC   nc nc 0 0        sky130_fd_pr__nfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ i_cp

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
.control
save vav#branch vad#branch vab#branch vao#branch vac#branch
* ---- runs 1 and 2: bias alone
foreach run 1 2
  if $run = 2
    alterparam tr=100u
    alterparam trel=101u
    reset
    tran 20n 111u 0 20n uic
    let t0 = 101e-6
  else
    tran 5n 12u 0 5n uic
    let t0 = 2e-6
  end
  let n = length(time)
  let e = 0*time
  let ok = 1
  * each output settles, and ends above half its nominal value
  let half = vector(5)
  let half[0] = 50e-6
  let half[1] = 25e-6
  let half[2] = 25e-6
  let half[3] = 10e-6
  let half[4] = 12.5e-6
  let k = 0
  foreach s vav vad vab vao vac
    let cur = {$s}#branch
    let fin = cur[n-1]
    let x = abs(cur/fin - 1)
    let e = e + (x - e)*(x gt e)
    let ok = ok*(fin gt half[k])
    let k = k + 1
  end
  let ts = 1e6*(vecmax(time*(e gt 0.02)) - t0)
  if ok = 0
    let ts = 999
  end
  if $run = 2
    echo "bias_settle_slow_us = $&ts"
  else
    echo "bias_settle_us = $&ts"
  end
end

.endc
.end
