NORVA div16 bench
*------------------------------------------------------------------------------
* div16.sp: norva_div16 ratio at 2.0 and 2.6 GHz
*------------------------------------------------------------------------------
* clk: a kit clock buffer from a 40 ps-edged pulse, in place of norva_div2's
* converter, so that 2.6 GHz is reached at every corner.
.include ../spice/norva_div16.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=2.0e9
.option method=trap

*------------------------------------------------------------------------------
* supplies, clock, reset
*------------------------------------------------------------------------------
Vsup  vsup 0  {vdd}                                  $ kit cells
Vdiv  vddd 0  {vdd}                                  $ supply_ua: the block alone
Vck   ck0  0  PULSE(0 {vdd} 0.1n 40p 40p {0.5/fclk-40e-12} {1/fclk})
Xckb  ck0 0 0 vsup vsup clk   sky130_fd_sc_hd__clkbuf_4
Vrs   rs0  0  PULSE({vdd} 0 3n 40p 40p 1 2)
Xrsi  rs0 0 0 vsup vsup rstb  sky130_fd_sc_hd__inv_2     $ div_rstb released at 3 ns

*------------------------------------------------------------------------------
* block and load
*------------------------------------------------------------------------------
Xdut  vddd 0 clk rstb fb  norva_div16
Cfb   fb   0  20f                                    $ norva_pfd and the logic

*------------------------------------------------------------------------------
* measures: clk periods per fb period, over four fb periods
*------------------------------------------------------------------------------
.control
foreach k 20 26
  let fclk = $k*1e8
  alterparam fclk = $&fclk
  reset
  let tstep = 1/(fclk*50)
  let tend = 8e-9 + 6*16/fclk
  tran $&tstep $&tend
  let vmid = 0.5*v(vsup)[0]
  foreach m r2 r6 f2 c1 c2
    let t{$k}{$m} = -1
  end
  meas tran t{$k}r2 when v(fb)=$&vmid rise=2
  meas tran t{$k}r6 when v(fb)=$&vmid rise=6
  meas tran t{$k}c1 when v(clk)=$&vmid rise=10
  meas tran t{$k}c2 when v(clk)=$&vmid rise=74
  let r2 = t{$k}r2
  let r6 = t{$k}r6
  let c1 = t{$k}c1
  let c2 = t{$k}c2
  let r = 0
  if (r2 > 0) & (r6 > r2) & (c1 > 0) & (c2 > c1)
    let r = (r6 - r2)/4/((c2 - c1)/64)
  end
  if $k = 20
    meas tran t20f2 when v(fb)=$&vmid fall=2
    let duty = 0
    let isup = 0
    if (r > 0) & (t20f2 > r2)
      let duty = 100*(t20f2 - r2)/((r6 - r2)/4)
      meas tran iav avg i(Vdiv) from=$&r2 to=$&r6
      let isup = -1e6*iav
    end
    echo "div16_ratio = $&r"
    echo "fb_duty_pct = $&duty"
    echo "supply_ua = $&isup"
  else
    let ok = abs(r - 16) lt 0.01
    echo "div16_ok_2p6 = $&ok"
  end
end
.endc
.end
