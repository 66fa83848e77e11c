NORVA osc_start bench
*------------------------------------------------------------------------------
* osc_start.sp: bias, oscillator and dividers from a supply ramp
*------------------------------------------------------------------------------
* Bias, oscillator (band 8, vctrl preset 0.5 vdd on the filter), coil,
*   dividers and buffer (off), 1 us ramp, pd and div_rstb released at 1 us,
*   stopped 3 us after release, or once fb is steady and no longer drifting;
*   osc_settle_us: pd release to the first fb edge after which every fb period
*   is within 1 % of the final one, with 32 tank cycles a period; else 999.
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
* small steps from 0.8 us after release: the bias settles 0.85-1.75 us after it
.param ts=1.8u
* plain trap (xmu 0.5): a damped integrator (0.45) loses about 16 % of the tank's amplitude a cycle
* Sparse 1.3: at ff 90 C KLU, on the pivots it chose at zero supply, put 110 V to 3 MV
* on a varactor in a Newton step of the ramp (cosh out of range)
.option method=trap sparse

*------------------------------------------------------------------------------
* bias, oscillator, dividers; codes from kit cells
*------------------------------------------------------------------------------
Vddb  vddb  0  PWL(0 0 1u {vdd})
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
Ckick tp    0  1f                                           $ the tank's routes differ by 1 fF
* seed: a 0.5 uV kick on the tank every 50 ns from ts, 40 dB under its kT/C noise
Iseed tn    tp PULSE(0 50n {ts} 10p 10p 0 50n)
* time-step pacing from ts, connected to nothing: trap's error on 4 GHz
* keeps the step near 25 ps, where the tank starts from microvolts
Vpace pace  0  SIN(0 1 4G {ts} 0 0)
Cpace pace  0  10p
.ic v(vctrl)={0.5*vdd} v(xlf.nrc)={0.5*vdd}

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
.control
save fb vddb tp tn vctrl
* checked every 0.25 us from 1 us after release
stop when time > 2e-6
tran 25p 4u 0 200p uic
* vectors of this run live in its plot, so they are made after tran starts
let trel = 1e-6
let tend = 4e-6
let tchk = 2e-6
let te = vector(2000)
let n = 0
let steady = 0
let done = 0
let osc_fb_ratio = 0
let pprev = 1
let drift = 100
while done = 0
  let vh = 0.5*v(vddb)[length(time)-1]
  * new rising edges of fb
  let tk = 1
  let skip = 1e-9
  while (tk > 0) & (n < 2000)
    let tk = -1
    * from 1 ns past the last edge: an edge interpolated between two steps
    * can fall before a nearer from and be found again
    let tfrom = 0
    if n > 0
      let tfrom = te[n-1] + skip
    end
    meas tran tk when v(fb)=$&vh rise=1 from=$&tfrom
    if tk > tfrom
      let te[n] = tk
      let n = n + 1
      let skip = 1e-9
    else
      * an edge before from: a runt pulse of the dividers before the tank
      * starts rose 0.96 ns after the last edge (tt 90 C), so the search from
      * 1 ns found it again at every check; search from twice as far, to 64 ns
      if (tk > 0) & (skip < 64e-9)
        let skip = 2*skip
        let tk = 1
      else
        let tk = -1
        let skip = 1e-9
      end
    end
  end
  * steady: the last 16 periods within 0.2 %, 32 tank cycles a period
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
    let osc_fb_ratio = 0
    let ta = te[n-3]
    let tv1 = -1
    let tv2 = -1
    meas tran tv1 when v(tp)=v(tn) rise=1 from=$&ta
    meas tran tv2 when v(tp)=v(tn) rise=33 from=$&ta
    if tv2 > tv1
      let osc_fb_ratio = pf/((tv2 - tv1)/32)
    end
    if abs(osc_fb_ratio - 32) > 0.1
      let steady = 0
    end
    * and no drift: the mean period moved under 0.25 % since the last check
    let drift = 100*abs(pf/pprev - 1)
    if drift > 0.25
      let steady = 0
    end
    let pprev = pf
  end
  let tnow = tchk*1e6
  let vd = v(tp) - v(tn)
  let tw = tchk - 20e-9
  meas tran tank max vd from=$&tw
  echo "startup: $&n fb edges by $&tnow us, tank $&tank V, drift $&drift %, steady $&steady"
  if steady | (tchk > tend - 1e-9)
    let done = 1
  else
    let tchk = tchk + 0.25e-6
    delete all
    if tchk < tend - 1e-9
      stop when time > $&tchk
    end
    resume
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
let osc_stop_us = (time[length(time)-1] - trel)*1e6
echo "osc_stop_us = $&osc_stop_us"
echo "osc_settle_us = $&osc_settle_us"
echo "osc_fb_ratio = $&osc_fb_ratio"
.endc
.end
