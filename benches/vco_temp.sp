NORVA vco_temp bench
*------------------------------------------------------------------------------
* vco_temp.sp: lock-point drift between -40 and 90 C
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
Vdd vdd   0 {vdd}
Vpd pd    0 0
Ven en    0 {vdd}
Vct vctrl 0 0.9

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
* oscillator, coil, bias and the tank's loads (as benches/vco.sp)
*------------------------------------------------------------------------------
Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
Xvco  vdd 0 vctrl b0 b1 b2 b3 i_vco tp tn norva_vco
Xcoil tp tn norva_coil
Xdiv  vdd 0 tp tn i_div o norva_div2
Xbuf  vdd 0 tp tn i_buf en ckp ckn norva_obuf
XDo i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XDc i_cp  i_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Cdo o   0 15f
XIp ckp 0 0 vdd vdd yp sky130_fd_sc_hd__clkinv_4
XIn ckn 0 0 vdd vdd yn sky130_fd_sc_hd__clkinv_4
Cwp ckp 0 20f
Cwn ckn 0 20f

.ic v(tp)=1.0 v(tn)=0.7

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
* Direction 0 calibrates at -40 C and reads at 90 C, direction 1 the reverse.
* Steps 0-2: band nearest 4.000 GHz at the preset 0.5 vdd (band 8, estimate,
* neighbour). Steps 3-5: 0.45 V, 1.25 V, linear estimate; then interpolation.
.control
set noaskquit
* only the vectors that the measures read
save tp tn
setplot const
let vsup = @vdd[dc]
let pre = 0.5*vsup
let f0 = 0
let vres = vector(2)
let kres = vector(2)
let dres = vector(2)
let dead = 0
let d = 0
while d < 2
  setplot const
  let fk = 0*vector(16)
  let fv = 0*vector(3)
  let vv = 0*vector(3)
  let s = 0
  while s < 6
    setplot const
    let tc = -40 + 130*d
    let vc = pre
    let run = 1
    if s = 0
      let k = 8
    end
    if s = 1
      let k = floor(8 + (fk[8] - 4.0)/0.048 + 0.5)
      if k = 8
        let k = 9
        if fk[8] < 4.0
          let k = 7
        end
      end
      if k > 15
        let k = 15
      end
      if k < 0
        let k = 0
      end
    end
    if s = 2
      let k = 8
      let q = 0
      while q < 16
        if fk[q] > 0
          if abs(fk[q] - 4.0) < abs(fk[k] - 4.0)
            let k = q
          end
        end
        let q = q + 1
      end
      let kn = k + 1
      if fk[k] < 4.0
        let kn = k - 1
      end
      if kn > 15
        let kn = 15
      end
      if kn < 0
        let kn = 0
      end
      let run = 0
      if fk[kn] = 0
        let k = kn
        let run = 1
      end
    end
    if s > 2
      let tc = 90 - 130*d
      if s = 3
        let q = 0
        let kc = 8
        while q < 16
          if fk[q] > 0
            if abs(fk[q] - 4.0) < abs(fk[kc] - 4.0)
              let kc = q
            end
          end
          let q = q + 1
        end
        let const.kres[d] = kc
        let const.f0 = fk[kc]
      end
      let k = kc
      let vc = 0.45 + 0.8*(s - 3)
      if s = 5
        let vc = vv[0] + (4.0 - fv[0])*(vv[1] - vv[0])/(fv[1] - fv[0])
        if vc > 1.7
          let vc = 1.7
        end
        if vc < 0.1
          let vc = 0.1
        end
      end
    end
    if run = 1
      option temp = $&tc
      let x0 = vsup*(k - 2*floor(k/2))
      let x1 = vsup*(floor(k/2) - 2*floor(k/4))
      let x2 = vsup*(floor(k/4) - 2*floor(k/8))
      let x3 = vsup*floor(k/8)
      alter vb0 dc = $&x0
      alter vb1 dc = $&x1
      alter vb2 dc = $&x2
      alter vb3 dc = $&x3
      alter vct dc = $&vc
      tran 5p 5n 0 5p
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
        let fr = 1e-3
      end
      if s < 3
        let const.fk[k] = fr
      else
        let ix = s - 3
        let const.fv[ix] = fr
        let const.vv[ix] = vc
      end
      echo step dir $&d temp $&tc band $&k vctrl $&vc ghz $&fr
      destroy all
    end
    let s = s + 1
  end
  * point 2 and the end on the other side of 4 GHz (or the nearer end)
  let ia = 0
  if fv[2] < 4.0
    let ia = 1
  end
  let vx = vv[2] + (4.0 - fv[2])*(vv[ia] - vv[2])/(fv[ia] - fv[2])
  let const.vres[d] = vx
  * drift at the preset in that band: other end less calibration end
  let ib = 0
  if pre > vv[2]
    let ib = 1
  end
  let fp = fv[2] + (pre - vv[2])*(fv[ib] - fv[2])/(vv[ib] - vv[2])
  let const.dres[d] = (fp - f0)*1000
  let d = d + 1
end

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
let vmin = vecmin(vres)
let vmax = vecmax(vres)
if dead > 0
  let vmin = -9
  let vmax = 9
end
let a = kres[0]
let b = kres[1]
let c = vres[0]
let e = vres[1]
let g = dres[0]
echo drift_band_cold = $&a
echo drift_band_hot = $&b
echo drift_vctrl_coldcal_v = $&c
echo drift_vctrl_hotcal_v = $&e
echo drift_mhz = $&g
echo drift_vctrl_min_v = $&vmin
echo drift_vctrl_max_v = $&vmax
echo drift_dead_points = $&dead
.endc
.end
