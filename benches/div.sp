NORVA div bench: norva_div2 (CML divide-by-2 and CML-to-CMOS converter) driven like the tank
* inp/inn: two sines of 0.4 V peak a side, in antiphase around vdd/2 (the tank's common mode), each through
* 50 ohm: the source impedance is far below the tank's and the divider's input (about 8 fF) takes under 1 %
* of the swing at 4.6 GHz.
* i_div: 50 uA from an ideal source, as norva_bias sources it (NORVA block interfaces, section Bias currents).
* o: norva_div16, the real next stage (first TSPC stage's clock input near 10 fF plus 2 fF of wire), counting:
*    its rstb comes from a kit inverter whose ideal input falls at 0.2 ns, so the count runs from the start.
*    Its supply is not in supply_ua.
* Runs at 4.0 GHz (the lock point), then 4.6 GHz (top of the range), 5.2 GHz (margin) and 3.5 GHz (bottom).
* Prints: div2_fout_ghz and div2_duty_pct at 4.0 GHz; supply_ua, the block's own vdd current at 4.0 GHz;
* div2_ok_3p5, div2_ok_4p6, div2_ok_5p2 (1 when o runs at fin/2 within 0.5 %, else 0); div2_fmax_ghz, the
* highest of the trial frequencies from 4.0 GHz up that still divides (0 if 4.0 GHz fails).
.include ../spice/norva_div2.spice
.include ../spice/norva_div16.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param fin=4.0e9
.option method=trap

Vdd vdd 0 {vdd}
* the block's own supply current is read here
Vsup vdd vdd_div 0
Ib vdd idiv 50u
Vp sp 0 sin({vdd/2} 0.4 {fin} 0 0 0)
Vn sn 0 sin({vdd/2} 0.4 {fin} 0 0 180)
Rp sp inp 50
Rn sn inn 50
Xdiv vdd_div 0 inp inn idiv o norva_div2
* the next stage, norva_div16, counting after its reset is released
Vrs rsin 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Xrs rsin 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
Xd16 vdd 0 o rstb fb norva_div16
* norva_div16's fb load: the PFD input and the logic (about 20 fF)
Cfb fb 0 20f

.control
set noaskquit
* results are kept in shell variables, which outlive each run's plot
set r_fout = 0
set r_duty = 0
set r_isup = 0
set r_fmax = 0
set r_ok35 = 0
set r_ok46 = 0
set r_ok52 = 0
set fmax_open = 1
let k = 0
foreach f 4.0e9 4.6e9 5.2e9 3.5e9
  alterparam fin = $f
  reset
  let fin = $f
  let tstep = 1/(fin*80)
  let tend = 50/fin
  tran $&tstep $&tend
  let vh = 0.5*v(vdd)[0]
  * o's rising edges 13 and 23 span 10 output periods after the coupling caps have settled; each meas is
  * preset, then checked for order
  let tr13 = 0
  let tr23 = 0
  meas tran tr13 when v(o)=$&vh rise=13
  meas tran tr23 when v(o)=$&vh rise=23
  let fo = 0
  if tr23 > tr13
    if tr13 > 0
      let fo = 10/(tr23 - tr13)
    end
  end
  let ratio = fo/(fin/2)
  let ok = 0
  if ratio > 0.995
    if ratio < 1.005
      let ok = 1
    end
  end
  let fg = fin/1e9
  if ok = 0
    set fmax_open = 0
  end
  if $fmax_open = 1
    if fin > 3.9e9
      set r_fmax = "$&fg"
    end
  end
  if k = 0
    let fog = fo/1e9
    set r_fout = "$&fog"
    * duty: the fall between rising edges 21 and 22, over that period
    let tr21 = 0
    let tr22 = 0
    let tf21 = 0
    let tf22 = 0
    meas tran tr21 when v(o)=$&vh rise=21
    meas tran tr22 when v(o)=$&vh rise=22
    meas tran tf21 when v(o)=$&vh fall=21
    meas tran tf22 when v(o)=$&vh fall=22
    let tf = tf22
    if tf21 > tr21
      let tf = tf21
    end
    let duty = 0
    if tr22 > tr21
      if tf > tr21
        if tr21 > 0
          let duty = 100*(tf - tr21)/(tr22 - tr21)
        end
      end
    end
    set r_duty = "$&duty"
    * supply: mean over input periods 10 to 50 (twenty output periods)
    let t10 = 10/fin
    meas tran isup avg i(vsup) from=$&t10 to=$&tend
    let isupu = isup*1e6
    set r_isup = "$&isupu"
  end
  if k = 1
    set r_ok46 = "$&ok"
  end
  if k = 2
    set r_ok52 = "$&ok"
  end
  if k = 3
    set r_ok35 = "$&ok"
  end
  let k = k + 1
end
echo "div2_fout_ghz = $r_fout"
echo "div2_duty_pct = $r_duty"
echo "div2_fmax_ghz = $r_fmax"
echo "div2_ok_3p5 = $r_ok35"
echo "div2_ok_4p6 = $r_ok46"
echo "div2_ok_5p2 = $r_ok52"
echo "supply_ua = $r_isup"
.endc
.end
