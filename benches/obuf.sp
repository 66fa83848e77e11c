NORVA obuf bench: duty, skew, swing and supply of the 4 GHz output buffer into its real loads
* The tank is modelled by two sines of 0.4 V peak around 0.9 V in antiphase, each through 50 ohm. i_buf is the bias block's 50 uA; en comes from a kit inverter. Each output
* drives a sky130_fd_sc_hd__clkinv_4 and 20 fF of wire. The block has its own supply source, so supply_ua is the
* buffer's current alone (i_buf's 50 uA is the bias block's). Runs at 4.00 GHz, then 3.65 and 4.35 GHz (the
* ends of the oscillator's range with margin) for the duty only.
.include ../spice/norva_obuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param fin=4.0e9
.option method=trap

* supplies: the buffer's own, and one for the loads and the enable driver
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* half-supply reference for the crossing measurements
Rh1 vddl vh 10k
Rh2 vh 0 10k

* tank: 0.8 V differential peak around 0.9 V, 50 ohm a side
Vtp stp 0 SIN(0.9 0.4 {fin} 0 0 0)
Vtn stn 0 SIN(0.9 0.4 {fin} 0 0 180)
Rtp stp inp 50
Rtn stn inn 50

* bias block's i_buf output, sourced into the block's diode
Ibuf vddl ibuf 50u

* enable: a kit inverter with its input at ground drives en high
Ven enin 0 0
Xen enin 0 0 vddl vddl en sky130_fd_sc_hd__inv_2

Xdut vddb 0 inp inn ibuf en ckp ckn norva_obuf

* loads: the transmitters' clock inverter and 20 fF of wire on each output
Xlp ckp 0 0 vddl vddl yp sky130_fd_sc_hd__clkinv_4
Xln ckn 0 0 vddl vddl yn sky130_fd_sc_hd__clkinv_4
Cwp ckp 0 20f
Cwn ckn 0 20f
* the clock inverters' own load, an estimate of the transmitters' clock input, so that their Miller share is
* realistic
Cyp yp 0 20f
Cyn yn 0 20f

.control
* the duty loops settle within about 60 ns (crossover 5-20 MHz); keep 118-124 ns, measure over 8 cycles from
* 120 ns
let worst = 0
foreach f 4.0e9 3.65e9 4.35e9
  alterparam fin = $f
  reset
  tran 1p 124n 118n 1p
  let per = 1/$f
  let tpr1 = -1
  let tpr9 = -1
  let tpf1 = -1
  let tpf9 = -1
  let tnr1 = -1
  let tnr9 = -1
  let tnf1 = -1
  let tnf9 = -1
  meas tran tpr1 when v(ckp)=v(vh) rise=1 from=120n
  meas tran tpr9 when v(ckp)=v(vh) rise=9 from=120n
  meas tran tpf1 when v(ckp)=v(vh) fall=1 from=120n
  meas tran tpf9 when v(ckp)=v(vh) fall=9 from=120n
  meas tran tnr1 when v(ckn)=v(vh) rise=1 from=120n
  meas tran tnr9 when v(ckn)=v(vh) rise=9 from=120n
  meas tran tnf1 when v(ckn)=v(vh) fall=1 from=120n
  meas tran tnf9 when v(ckn)=v(vh) fall=9 from=120n
  if (tpr1 < 0) | (tpr9 < 0) | (tpf1 < 0) | (tpf9 < 0) | (tnr1 < 0) | (tnr9 < 0) | (tnf1 < 0) | (tnf9 < 0)
    echo "obuf: an output did not toggle at $f Hz"
    let dp = 0
    let dn = 0
    let sk = per
  else
    let per = (tpr9 - tpr1)/8
    * high time of ckp: first fall after its first rise, averaged over the two cycles
    let hp = (tpf1 + tpf9 - tpr1 - tpr9)/2
    if hp < 0
      let hp = hp + per
    end
    let hn = (tnf1 + tnf9 - tnr1 - tnr9)/2
    if hn < 0
      let hn = hn + per
    end
    let dp = 100*hp/per
    let dn = 100*hn/per
    * skew: ckn's fall against ckp's rise, folded into one half period either side
    let sk = (tnf1 + tnf9 - tpr1 - tpr9)/2
    if sk > per/2
      let sk = sk - per
    end
    if sk < -per/2
      let sk = sk + per
    end
  end
  let erp = abs(dp - 50)
  let ern = abs(dn - 50)
  if erp > worst
    let worst = erp
  end
  if ern > worst
    let worst = ern
  end
  if $f = 4.0e9
    let skps = 1e12*abs(sk)
    meas tran ppmax max v(ckp) from=120n to=122n
    meas tran ppmin min v(ckp) from=120n to=122n
    meas tran pnmax max v(ckn) from=120n to=122n
    meas tran pnmin min v(ckn) from=120n to=122n
    let sw = ppmax - ppmin
    if (pnmax - pnmin) < sw
      let sw = pnmax - pnmin
    end
    * 8 whole cycles of the buffer's own supply current
    meas tran iavg avg i(vddb) from=120n to=122n
    let iua = -1e6*iavg
    echo "duty_ckp_pct = $&dp"
    echo "duty_ckn_pct = $&dn"
    echo "skew_ps = $&skps"
    echo "swing_v = $&sw"
    echo "supply_ua = $&iua"
  end
  if $f = 3.65e9
    echo "duty_ckp_3g65_pct = $&dp"
    echo "duty_ckn_3g65_pct = $&dn"
  end
  if $f = 4.35e9
    echo "duty_ckp_4g35_pct = $&dp"
    echo "duty_ckn_4g35_pct = $&dn"
  end
end
echo "duty_err_max_pct = $&worst"
.endc
.end
