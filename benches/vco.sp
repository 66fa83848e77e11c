NORVA vco bench: tuning curves of all 16 bands of norva_vco with its real tank and loads
* DUT: norva_vco with norva_coil across tp/tn, norva_bias sinking i_vco, and the tank's two real loads: the inputs
* of norva_div2 and norva_obuf. The oscillator has its own supply source (Vsv) so its current is read alone.
* Codes b0..b3 are static CMOS levels fed through 1 kohm (the logic's output impedance, order of magnitude).
* Outputs of the loads: div2 o into 15 fF (norva_div16 clock input, estimate); obuf ckp/ckn each into a
* sky130_fd_sc_hd__clkinv_4 and 20 fF of wire (NORVA block interfaces, section Signals).
* Each point: a transient started from a 0.3 V imbalance on the tank, 7 ns at 5 ps (50 steps a cycle at 4 GHz);
* the period is read over the 10 cycles between the 10th and 20th rising zero crossings of tp - tn (2.5-5 ns).
* Points: all 16 band codes at vctrl 0.45 V and 1.25 V, then, at the band whose mid-window frequency is nearest
* 4.000 GHz, vctrl 0.85 V and 0.95 V for the local Kvco, the swing and the oscillator's supply current.
* Prints: fmin_ghz (least frequency of any band at either end), fmax_ghz (greatest), overlap_min_mhz (least over
* the 15 adjacent code pairs k, k+1 of f(k+1, 1.25 V) - f(k, 0.45 V); a higher code is a lower band),
* kvco_mhz_per_v (at 0.9 V in the band nearest 4 GHz), kvco_avg_mhz_per_v (same band, over 0.45-1.25 V),
* band4g (that band's code), swing_vpk (differential peak at 0.9 V there), ivco_ma (the oscillator's own
* supply current, i_vco diode included). If any point fails to oscillate, the three judged figures print
* failing values (fmin 99, fmax 0, overlap -999) and vco_dead_points counts the failures.
.include ../spice/norva_vco.spice
.include ../spice/norva_coil.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_div2.spice
.include ../spice/norva_obuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.option method=trap

Vdd vdd 0 {vdd}
* the oscillator's own supply, read for ivco_ma
Vsv vdd vddv 0
Vpd pd 0 0
Ven en 0 {vdd}

* control voltage from the loop filter's node (a stiff source here: the bench reads static tuning curves)
Vct vctrl 0 0.45

* band code, static CMOS levels through 1 kohm
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k

Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
Xvco vddv 0 vctrl b0 b1 b2 b3 i_vco tp tn norva_vco
Xcoil tp tn norva_coil
Xdiv vdd 0 tp tn i_div o norva_div2
Xbuf vdd 0 tp tn i_buf en ckp ckn norva_obuf

* the bias block's other outputs into nfet diodes like their users' (norva_cp's i_ota and i_cp diodes)
XDo i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDc i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* loads of the loads
Cdo o 0 15f
XIp ckp 0 0 vdd vdd yp sky130_fd_sc_hd__clkinv_4
XIn ckn 0 0 vdd vdd yn sky130_fd_sc_hd__clkinv_4
Cwp ckp 0 20f
Cwn ckn 0 20f

* start-up imbalance
.ic v(tp)=1.0 v(tn)=0.7

.control
set noaskquit
op
let vs = v(vdd)
setplot const
let vsup = op1.vs
let fl = vector(16)
let fh = vector(16)
let dead = 0
let k = 0
while k < 16
  let x0 = vsup*(k - 2*floor(k/2))
  let x1 = vsup*(floor(k/2) - 2*floor(k/4))
  let x2 = vsup*(floor(k/4) - 2*floor(k/8))
  let x3 = vsup*floor(k/8)
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  alter vb3 dc = $&x3
  let j = 0
  while j < 2
    let vc = 0.45 + 0.8*j
    alter vct dc = $&vc
    tran 5p 7n 0 5p
    let vd = v(tp) - v(tn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=10
    meas tran t2 when vd=0 rise=20
    let fr = 0
    if t1 > 0
      if t2 > t1
        let fr = 10/(t2 - t1)/1e9
      end
    end
    if fr = 0
      let const.dead = const.dead + 1
    end
    if j = 0
      let const.fl[k] = fr
    else
      let const.fh[k] = fr
    end
    destroy all
    let j = j + 1
  end
  let a = fl[k]
  let b = fh[k]
  echo band $&k f_0p45V_GHz $&a f_1p25V_GHz $&b
  let k = k + 1
end

* figures of the 32 points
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
let mid = abs((fl + fh)/2 - 4.0)
let kb = 0
let k = 1
while k < 16
  if mid[k] < mid[kb]
    let kb = k
  end
  let k = k + 1
end
let kavg = (fh[kb] - fl[kb])/0.8*1000

* local Kvco, swing and supply current at 0.9 V in that band
let x0 = vsup*(kb - 2*floor(kb/2))
let x1 = vsup*(floor(kb/2) - 2*floor(kb/4))
let x2 = vsup*(floor(kb/4) - 2*floor(kb/8))
let x3 = vsup*floor(kb/8)
alter vb0 dc = $&x0
alter vb1 dc = $&x1
alter vb2 dc = $&x2
alter vb3 dc = $&x3
let fk = vector(2)
let sw = 0
let iv = 0
let j = 0
while j < 2
  let vc = 0.85 + 0.1*j
  alter vct dc = $&vc
  tran 5p 7n 0 5p
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=10
  meas tran t2 when vd=0 rise=20
  let fr = 0
  if t1 > 0
    if t2 > t1
      let fr = 10/(t2 - t1)/1e9
    end
  end
  if fr = 0
    let const.dead = const.dead + 1
  end
  let const.fk[j] = fr
  if j = 0
    meas tran swp max vd from=4.5n to=7n
    meas tran swn min vd from=4.5n to=7n
    meas tran isv avg i(vsv) from=4.5n to=7n
    let const.sw = (swp - swn)/2
    let const.iv = abs(isv)*1000
  end
  destroy all
  let j = j + 1
end
let kloc = (fk[1] - fk[0])/0.1*1000

if dead > 0
  let fmin = 99
  let fmax = 0
  let ovmin = -999
end
echo band4g = $&kb
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_min_mhz = $&ovmin
echo kvco_mhz_per_v = $&kloc
echo kvco_avg_mhz_per_v = $&kavg
echo swing_vpk = $&sw
echo ivco_ma = $&iv
echo vco_dead_points = $&dead
.endc
.end
