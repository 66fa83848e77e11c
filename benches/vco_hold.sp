NORVA vco_hold bench
*------------------------------------------------------------------------------
* vco_hold.sp: does every band sustain its oscillation and drive fb at 1/32?
*------------------------------------------------------------------------------
* norva_vco wired as in norva_pll, with norva_bias, norva_coil, norva_div2 into
* norva_div16, and norva_obuf (on) into a clkinv_4 and 20 fF a phase; band code
* from kit inverters; vctrl held by a source. Each point starts the tank at
* 0.3 V differential (tp 1.0 V, tn 0.7 V) and runs 100 ns, so that a decaying
* ring is told from a sustained oscillation (the oscillator bench reads 10
* cycles within 5 ns, which a decaying ring also gives).
* Points: bands 0-15, each at the window's ends, vctrl 0.45 V (most tank
* capacitance and loss: the least swing) and 1.25 V (the highest frequency
* for the dividers); in each band the swing and the frequency rise with vctrl.
* A point holds when both:
*   sustained: the peak of tp - tn over 90-100 ns is at least 0.95 of its
*              peak over 50-60 ns (the slice gates and bank nodes have settled
*              their common-mode step by about 50 ns at ss);
*   count:     two fb periods from the first fb edge after 62 ns span
*              32 x 2 tank periods within 0.1 % (32 +- 0.03 a period).
* Steps of 10 ps (22-28 a cycle): in band 15 at 0.45 V and band 0 at 1.25 V
* at ss, on the oscillator of the first attempt at these bands (design notes),
* the swing read as with 5 ps within 0.1 % and the frequency 0.3-0.5 % low,
* which the count, a ratio, does not see.
.include ../spice/norva_bias.spice
.include ../spice/norva_vco.spice
.include ../spice/norva_coil.spice
.include ../spice/norva_div2.spice
.include ../spice/norva_div16.spice
.include ../spice/norva_obuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.option method=trap

*------------------------------------------------------------------------------
* supply and controls
*------------------------------------------------------------------------------
Vdd  vdd   0  {vdd}
Vpd  pd    0  0
Ven  en    0  {vdd}
Vct  vctrl 0  0.45                                        $ vctrl, stiff

* band code: each bit a kit inverter from the bit's complement
Vb0 nb0 0 0
Vb1 nb1 0 0
Vb2 nb2 0 0
Vb3 nb3 0 0
Xb0 nb0 0 0 vdd vdd b0  sky130_fd_sc_hd__inv_2
Xb1 nb1 0 0 vdd vdd b1  sky130_fd_sc_hd__inv_2
Xb2 nb2 0 0 vdd vdd b2  sky130_fd_sc_hd__inv_2
Xb3 nb3 0 0 vdd vdd b3  sky130_fd_sc_hd__inv_2

* div_rstb released at 2 ns
Vrs rsin 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Xrs rsin 0 0 vdd vdd rstb  sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* oscillator, coil, bias, dividers and buffer
*------------------------------------------------------------------------------
Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp  norva_bias
Xvco  vdd 0 vctrl b0 b1 b2 b3 i_vco tp tn   norva_vco
Xcoil tp tn                                 norva_coil
Xdiv2 vdd 0 tp tn i_div c2g                 norva_div2
Xd16  vdd 0 c2g rstb fb                     norva_div16
Xobuf vdd 0 tp tn i_buf en ckp ckn          norva_obuf

* the pump's bias outputs into its diodes
XDo i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XDc i_cp  i_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* loads: the detector and the logic on fb, clkinv_4 and 20 fF a phase
Cfb fb  0 20f
XIp ckp 0 0 vdd vdd yp  sky130_fd_sc_hd__clkinv_4
XIn ckn 0 0 vdd vdd yn  sky130_fd_sc_hd__clkinv_4
Cwp ckp 0 20f
Cwn ckn 0 20f

.ic v(tp)=1.0 v(tn)=0.7
* starting guesses for the varactor gates and slice T's well bias (as the loop
* bench's): Newton's first steps otherwise throw them far out, where the kit's
* varactor model overflows (cosh) and ngspice prints an error line
.nodeset v(xvco.vp)={0.5*vdd} v(xvco.gt1)={0.61*vdd} v(xvco.gt2)={0.61*vdd} v(xvco.gb1)={0.61*vdd}
+ v(xvco.gb2)={0.61*vdd} v(xvco.gc1)={0.92*vdd} v(xvco.gc2)={0.92*vdd}

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
.control
set noaskquit
save tp tn fb
setplot const
let vsup = @vdd[dc]
let vh = vsup/2
let bad = 0
let swmin = 99
let rmin = 99
let n = 0
while n < 32
  setplot const
  let k = floor(n/2)
  let vc = 0.45 + 0.8*(n - 2*k)
  let x0 = vsup*(1 - (k - 2*floor(k/2)))
  let x1 = vsup*(1 - (floor(k/2) - 2*floor(k/4)))
  let x2 = vsup*(1 - (floor(k/4) - 2*floor(k/8)))
  let x3 = vsup*(1 - floor(k/8))
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  alter vb3 dc = $&x3
  alter vct dc = $&vc
  tran 10p 100n 0 10p
  let vd = v(tp) - v(tn)
  let pe = -1
  let pl = -1
  meas tran pe max vd from=50n to=60n
  meas tran pl max vd from=90n to=100n
  let ratio = 0
  if pe > 0
    let ratio = pl/pe
  end
  * fb edges 1 and 3 from 62 ns, and the tank's zero crossings over the same span
  let tf1 = -1
  let tf3 = -1
  meas tran tf1 when v(fb)=$&vh rise=1 from=62n
  meas tran tf3 when v(fb)=$&vh rise=3 from=62n
  let cnt = 0
  if (tf1 > 0) & (tf3 > tf1)
    let tv1 = -1
    let tv2 = -1
    meas tran tv1 when vd=0 rise=1 from=$&tf1
    meas tran tv2 when vd=0 rise=65 from=$&tf1
    if (tv1 > 0) & (tv2 > tv1)
      let cnt = (tf3 - tf1)/((tv2 - tv1)/64)/2
    end
  end
  let ok = 1
  if ratio < 0.95
    let ok = 0
  end
  if abs(cnt - 32) > 0.03
    let ok = 0
  end
  let bb = k
  echo "hold: band $&bb vctrl $&vc: peak $&pe V at 50-60 ns, $&pl V at 90-100 ns (ratio $&ratio), $&cnt tank cycles a fb period, holds $&ok"
  if ok = 0
    let const.bad = const.bad + 1
  end
  if pl < const.swmin
    let const.swmin = pl
  end
  if ratio < const.rmin
    let const.rmin = ratio
  end
  destroy all
  let n = n + 1
end

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
echo hold_bad_points = $&bad
echo hold_ratio_min = $&rmin
echo hold_swing_min_v = $&swmin
.endc
.end
