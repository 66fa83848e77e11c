NORVA vco bench
*------------------------------------------------------------------------------
* vco.sp: tuning curves, stress and vctrl capacitance of norva_vco
*------------------------------------------------------------------------------
.include ../spice/norva_vco.spice
.include ../spice/norva_coil.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_div2.spice
.include ../spice/norva_obuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
* noinit: no node table at each point's operating point
.option method=trap noinit

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vdd  vdd   0    {vdd}
Vsv  vdd   vddv 0                                $ oscillator's own supply
Vpd  pd    0    0
Ven  en    0    {vdd}
Vct  vcs   0    0.45                             $ vctrl, stiff: static curves
Vstp vctrl vcs  PULSE(0 0 30.6n 50p 50p 10n 40n) $ steps and charge sense

* band code: CMOS levels through 1 kohm
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k

*------------------------------------------------------------------------------
* oscillator, coil, bias and the tank's loads
*------------------------------------------------------------------------------
Xbias vdd  0 pd i_vco i_div i_buf i_ota i_cp norva_bias
Xvco  vddv 0 vctrl b0 b1 b2 b3 i_vco tp tn norva_vco
Xcoil tp tn norva_coil
Xdiv  vdd  0 tp tn i_div o norva_div2
Xbuf  vdd  0 tp tn i_buf en ckp ckn norva_obuf

* other bias outputs into their users' diodes
XDo i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XDc i_cp  i_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* loads of the loads: div16 clock input, clkinv_4 and 20 fF a phase
Cdo o   0 15f
XIp ckp 0 0 vdd vdd yp sky130_fd_sc_hd__clkinv_4
XIn ckn 0 0 vdd vdd yn sky130_fd_sc_hd__clkinv_4
Cwp ckp 0 20f
Cwn ckn 0 20f

.ic v(tp)=1.0 v(tn)=0.7

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
* Points 0-31: bands 0-15 at 0.45 and 1.25 V, 5 ns. Points 32-34, band4g at
* 0.45, 0.85 and 1.25 V, 50.6 ns: vctrl charge of a 20 mV step up at 30.6 ns
* and down at 40.6 ns, after the gates' start-up charge has settled.
* Points 35-40, band4g at 0.55-1.15 V, 5 ns. Frequency: rises 6-16 of tp - tn.
.control
set noaskquit
* only the vectors that the measures read
save tp tn vddv vctrl xvco.ts xvco.ng xvco.gb1 xvco.gc1 xvco.gt1 xvco.vp vstp#branch vsv#branch
save xvco.sp0 xvco.sn0 xvco.bi0 xvco.sp1 xvco.sn1 xvco.bi1 xvco.sp2 xvco.sn2 xvco.bi2 xvco.sp3 xvco.sn3 xvco.bi3
setplot const
let vsup = @vdd[dc]
let fl = vector(16)
let fh = vector(16)
let fc = vector(9)
let cc = vector(3)
let dead = 0
let sst = 0
let svar = 0
let kb = 0
let sw = 0
let iv = 0
let dv = 0.02
let n = 0
while n < 41
  setplot const
  if n < 32
    let k = floor(n/2)
    let vc = 0.45 + 0.8*(n - 2*k)
    let tstop = 5e-9
  else
    if n = 32
      let mid = abs((fl + fh)/2 - 4.0)
      let kb = 0
      let q = 1
      while q < 16
        if mid[q] < mid[kb]
          let kb = q
        end
        let q = q + 1
      end
    end
    let k = kb
    if n < 35
      let vc = 0.45 + 0.4*(n - 32)
      let tstop = 50.6e-9
    else
      let vc = 0.55 + 0.1*(n - 35)
      if n > 37
        let vc = vc + 0.1
      end
      let tstop = 5e-9
    end
  end
  let x0 = vsup*(k - 2*floor(k/2))
  let x1 = vsup*(floor(k/2) - 2*floor(k/4))
  let x2 = vsup*(floor(k/4) - 2*floor(k/8))
  let x3 = vsup*floor(k/8)
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  alter vb3 dc = $&x3
  alter vct dc = $&vc
  let st = 0
  if tstop > 6e-9
    let st = dv
  end
  alter @vstp[pulse] = [ 0 $&st 30.6e-9 5e-11 5e-11 1e-8 4e-8 ]
  tran 5p $&tstop 0 5p
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=6
  meas tran t2 when vd=0 rise=16
  let fr = 0
  if t1 > 0
    if t2 > t1
      let fr = 10/(t2 - t1)/1e9
    end
  end
  if fr = 0
    let const.dead = const.dead + 1
  end
  if n < 32
    if vc < 1
      let const.fl[k] = fr
    else
      let const.fh[k] = fr
    end
    * stress: pair, tail and bank switches, 4-5 ns
    foreach ab v(tp) v(tn) v(xvco.ts)-v(tp) v(xvco.ts)-v(tn) v(vddv)-v(xvco.ts) v(vddv)-v(xvco.ng) v(xvco.ts)-v(xvco.ng)
      let e = abs($ab)
      let ms = -1
      meas tran ms max e from=4n to=5n
      if ms > const.sst
        let const.sst = ms
      end
    end
    foreach b 0 1 2 3
      foreach ab v(xvco.sp$b)-v(xvco.bi$b) v(xvco.sn$b)-v(xvco.bi$b) v(xvco.sp$b)-v(xvco.sn$b) v(xvco.sp$b) v(xvco.sn$b) v(xvco.bi$b)
        let e = abs($ab)
        let ms = -1
        meas tran ms max e from=4n to=5n
        if ms > const.sst
          let const.sst = ms
        end
      end
    end
    * varactors: gate to well, well to substrate
    foreach ab v(tp)-v(vctrl) v(xvco.gb1)-v(vctrl) v(xvco.gc1)-v(vctrl) v(xvco.gt1)-v(xvco.vp) v(xvco.vp) v(vctrl)
      let e = abs($ab)
      let ms = -1
      meas tran ms max e from=4n to=5n
      if ms > const.svar
        let const.svar = ms
      end
    end
  else
    let j = n - 32
    if n < 35
      let j = 4*(n - 32)
      * charge into vctrl: before, after the step up, after the step down
      let qv = integ(-i(vstp))
      let qa = 0
      let qb = 0
      let qc = 0
      meas tran qa avg qv from=29.6n to=30.6n
      meas tran qb avg qv from=38.6n to=40.6n
      meas tran qc avg qv from=48.6n to=50.6n
      let ci = n - 32
      let const.cc[ci] = (2*qb - qa - qc)/(2*const.dv)*1e12
      if n = 33
        let vdw = v(tp) - v(tn)
        let swp = 0
        let swn = 0
        let isv = 0
        meas tran swp max vdw from=29.6n to=30.6n
        meas tran swn min vdw from=29.6n to=30.6n
        meas tran isv avg i(vsv) from=29.6n to=30.6n
        let const.sw = (swp - swn)/2
        let const.iv = abs(isv)*1000
      end
    else
      let j = n - 34
      if n > 37
        let j = j + 1
      end
    end
    let const.fc[j] = fr
  end
  destroy all
  let n = n + 1
end

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
let fmin = vecmin(fl)
let fmax = vecmax(fh)
if vecmin(fh) < fmin
  let fmin = vecmin(fh)
end
if vecmax(fl) > fmax
  let fmax = vecmax(fl)
end
let ov = fh[1,15] - fl[0,14]
let ovmin = vecmin(ov)*1000
* Kvco where the band4g curve crosses 4.000 GHz (else its nearer end)
let kv = (fc[1] - fc[0])/0.1*1000
if fc[8] < 4.0
  let kv = (fc[8] - fc[7])/0.1*1000
end
let q = 0
while q < 8
  if fc[q] <= 4.0
    if fc[q + 1] > 4.0
      let kv = (fc[q + 1] - fc[q])/0.1*1000
    end
  end
  let q = q + 1
end
let kavg = (fc[8] - fc[0])/0.8*1000
if dead > 0
  let fmin = 99
  let fmax = 0
  let ovmin = -999
  let sst = 99
end
set lo = _lo_ghz
set hi = _hi_ghz
let k = 0
foreach kk 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let a = fl[k]
  let b = fh[k]
  echo f_b$kk$lo = $&a
  echo f_b$kk$hi = $&b
  let k = k + 1
end
set gh = _ghz
let q = 0
foreach vv 0p45 0p55 0p65 0p75 0p85 0p95 1p05 1p15 1p25
  let a = fc[q]
  echo curve_v$vv$gh = $&a
  let q = q + 1
end
let cmid = cc[1]
let cmin = vecmin(cc)
let cmax = vecmax(cc)
echo band4g = $&kb
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_min_mhz = $&ovmin
echo kvco_mhz_per_v = $&kv
echo kvco_avg_mhz_per_v = $&kavg
echo vctrl_cap_pf = $&cmid
echo vctrl_cap_min_pf = $&cmin
echo vctrl_cap_max_pf = $&cmax
echo swing_vpk = $&sw
echo ivco_ma = $&iv
echo stress_max_v = $&sst
echo stress_var_v = $&svar
echo vco_dead_points = $&dead
.endc
.end
