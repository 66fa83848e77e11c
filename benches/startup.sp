NORVA startup bench
*------------------------------------------------------------------------------
* startup.sp: bias, then oscillator and dividers, from a supply ramp
*------------------------------------------------------------------------------
* Runs 1, 2: norva_bias alone into its users' diodes, 1 us and 100 us ramps;
*   bias_settle_us: pd release to the last output current 2 % off its end value.
* Run 3: bias, oscillator (band 8, vctrl preset 0.5 vdd on the filter), coil,
*   dividers and buffer (off), 1 us ramp, pd and div_rstb released at 1 us;
*   osc_settle_us: pd release to the first fb edge after which every fb period
*   is within 1 % of the final one (steady: last 16 within 0.2 %).
* Each run powers its own circuit; the other one's supply stays at 0 V.
.include ../spice/norva_bias.spice
.include ../spice/norva_lf.spice
.include ../spice/norva_vco.spice
.include ../spice/norva_coil.spice
.include ../spice/norva_div2.spice
.include ../spice/norva_div16.spice
.include ../spice/norva_obuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tr=1u
.param trel=2u
.param ona=1
.param onb=0
.option method=trap xmu=0.45 klu
* xmu 0.45 damps trap ringing: at 0.5 the diode currents alternate by 6 %
* from step to step while every node voltage is steady

*------------------------------------------------------------------------------
* runs 1, 2: bias alone
*------------------------------------------------------------------------------
Vdda  vdda  0  PWL(0 0 {tr} {vdd*ona})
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
* run 3: bias, oscillator, dividers; codes from kit cells on its own supply
*------------------------------------------------------------------------------
Vddb  vddb  0  PWL(0 0 1u {vdd*onb})
Vrel  relin 0  PWL(0 0 1u 0 1.0001u {vdd})
Xpdi  relin 0 0 vddb vddb pdl   sky130_fd_sc_hd__inv_2   $ pd low from 1 us
Xrsb  relin 0 0 vddb vddb rstb  sky130_fd_sc_hd__buf_2   $ div_rstb high from 1 us
Xhi   0     0 0 vddb vddb hi    sky130_fd_sc_hd__inv_2
Xlo   vddb  0 0 vddb vddb lo    sky130_fd_sc_hd__inv_2
Xbias vddb 0 pdl i_vcob i_divb i_bufb i_otab i_cpb  norva_bias
Xvco  vddb 0 vctrl lo lo lo hi i_vcob tp tn      norva_vco     $ band 8
Xcoil tp tn                                      norva_coil
Xlf   vctrl 0                                    norva_lf      $ preset 0.5 vdd (.ic)
Xdiv2 vddb 0 tp tn i_divb c2g                    norva_div2
Xd16  vddb 0 c2g rstb fb                         norva_div16
Xobuf vddb 0 tp tn i_bufb lo ckp ckn             norva_obuf    $ off: a load on the tank
XDo   i_otab i_otab 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1    $ norva_cp's diodes
XDc   i_cpb  i_cpb  0 0  sky130_fd_pr__nfet_01v8  w=4 l=1
Cfb   fb    0  20f                                          $ norva_pfd and the logic
Ckick tp    0  1f                                           $ the tank's routes differ by 1 fF: the start's seed
.ic v(vctrl)={0.5*vdd} v(xlf.nrc)={0.5*vdd}

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
.control
* save holds for every run: the sense currents and run 3's nodes only
save vav#branch vad#branch vab#branch vao#branch vac#branch fb vddb tp tn vctrl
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

* ---- run 3: the loop; checked every 0.25 us from 1.5 us, stopped once steady
alterparam ona=0
alterparam onb=1
reset
stop when time > 1.5e-6
tran 25p 4.2u 0 25p uic
* vectors of this run live in its plot, so they are made after tran starts
let trel = 1e-6
let tend = 4.2e-6
let tchk = 1.5e-6
let te = vector(1000)
let n = 0
let steady = 0
let osc_fb_ratio = 0
while (steady = 0) & (tchk < tend)
  let vh = 0.5*v(vddb)[length(time)-1]
  * new rising edges of fb
  let tk = 1
  while (tk > 0) & (n < 1000)
    let tk = -1
    * from 1 ns past the last edge: an edge interpolated between two steps
    * can fall before a nearer from and be found again
    let tfrom = 0
    if n > 0
      let tfrom = te[n-1] + 1e-9
    end
    meas tran tk when v(fb)=$&vh rise=1 from=$&tfrom
    if tk > tfrom
      let te[n] = tk
      let n = n + 1
    else
      let tk = -1
    end
  end
  if n > 20
    let pf = (te[n-1] - te[n-17])/16
    let steady = 1
    let j = n - 17
    while j < n - 1
      if abs((te[j+1] - te[j])/pf - 1) > 0.002
        let steady = 0
      end
      let j = j + 1
    end
    * and counting right: 64 oscillator periods in the last two fb periods
    * (the CML divider runs on its own before the tank starts)
    let osc_fb_ratio = 0
    let ta = te[n-3]
    let tv1 = -1
    let tv2 = -1
    meas tran tv1 when v(tp)=v(tn) rise=1 from=$&ta
    meas tran tv2 when v(tp)=v(tn) rise=65 from=$&ta
    if tv2 > tv1
      let osc_fb_ratio = 2*pf/((tv2 - tv1)/64)
    end
    if abs(osc_fb_ratio - 32) > 0.1
      let steady = 0
    end
  end
  let tnow = tchk*1e6
  echo "startup: $&n fb edges by $&tnow us, steady $&steady"
  if steady = 0
    let tchk = tchk + 0.25e-6
    if tchk < tend
      delete all
      stop when time > $&tchk
      resume
    end
  end
end
let osc_settle_us = 999
if steady
  * the first edge after the last period more than 1 % off
  let j0 = 0
  let j = n - 2
  while j >= 0
    if abs((te[j+1] - te[j])/pf - 1) > 0.01
      let j0 = j + 1
      let j = -1
    end
    let j = j - 1
  end
  let osc_settle_us = (te[j0] - trel)*1e6
  let fb_mhz = 1e-6/pf
  echo "fb_mhz = $&fb_mhz"
end
echo "osc_settle_us = $&osc_settle_us"
echo "osc_fb_ratio = $&osc_fb_ratio"
.endc
.end
