* div16: norva_div16 division ratio at 2.0 and 2.6 GHz, fb duty cycle and supply current (NORVA design review R8)
* clk: an ideal 50 % pulse with 40 ps edges through a kit clkbuf_4, standing in for norva_div2's CML-to-CMOS
* converter; rstb: released at 3 ns through a kit inv_2, standing in for the logic's div_rstb;
* fb: loaded with 20 fF (norva_pfd's flip-flop clock input, about 10 fF, and the logic, about 10 fF).
* The block has its own supply source (Vdiv) so that supply_ua is the divider's alone.
* Prints: div16_ratio (input clocks per fb period over four fb periods, 2.0 GHz), div16_ok_2p6 (1 if the ratio is
* exactly 16 at 2.6 GHz, else 0), fb_duty_pct and supply_ua (both at 2.0 GHz).
.include ../spice/norva_div16.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param fclk=2.0e9
.option method=trap

* supplies: kit cells on vsup, the divider alone on vddd
Vsup vsup 0 {vdd}
Vdiv vddd 0 {vdd}

* clock: ideal pulse, 40 ps edges, 50 % at mid-swing, into a kit clock buffer
Vck ck0 0 pulse(0 {vdd} 0.1n 40e-12 40e-12 {0.5/fclk-40e-12} {1/fclk})
Xckb ck0 0 0 vsup vsup clk sky130_fd_sc_hd__clkbuf_4

* reset: rstb low until about 3 ns, then high, through a kit inverter
Vrs rs0 0 pulse({vdd} 0 3n 40e-12 40e-12 1 2)
Xrsi rs0 0 0 vsup vsup rstb sky130_fd_sc_hd__inv_2

Xdut vddd 0 clk rstb fb norva_div16
* fb load: norva_pfd fb input and the logic, about 10 fF each
Cfb fb 0 20f

.control

* ---- 2.0 GHz: ratio, duty, supply current
alterparam fclk=2.0e9
reset
tran 10p 56n
let vmid = 0.5*v(vsup)[0]
let tr2 = -1
let tr6 = -1
let tf2 = -1
let tc1 = -1
let tc2 = -1
let iav = 0
meas tran tr2 when v(fb)=$&vmid rise=2
meas tran tr6 when v(fb)=$&vmid rise=6
meas tran tf2 when v(fb)=$&vmid fall=2
meas tran tc1 when v(clk)=$&vmid rise=10
meas tran tc2 when v(clk)=$&vmid rise=74
let div16_ratio = 0
let fb_duty_pct = 0
let supply_ua = 0
if (tr2 > 0) & (tr6 > tr2) & (tc2 > tc1) & (tc1 > 0)
  let div16_ratio = (tr6 - tr2) / 4 / ((tc2 - tc1) / 64)
  if (tf2 > tr2)
    let fb_duty_pct = 100 * (tf2 - tr2) / ((tr6 - tr2) / 4)
  end
  meas tran iav avg i(Vdiv) from=$&tr2 to=$&tr6
  let supply_ua = -1e6 * iav
end
echo "div16_ratio = $&div16_ratio"
echo "fb_duty_pct = $&fb_duty_pct"
echo "supply_ua = $&supply_ua"

* ---- 2.6 GHz: 30 % over the 2.05 GHz that the first stage must take
alterparam fclk=2.6e9
reset
tran 7.7p 44n
let vmid = 0.5*v(vsup)[0]
let t26r2 = -1
let t26r6 = -1
let t26c1 = -1
let t26c2 = -1
meas tran t26r2 when v(fb)=$&vmid rise=2
meas tran t26r6 when v(fb)=$&vmid rise=6
meas tran t26c1 when v(clk)=$&vmid rise=10
meas tran t26c2 when v(clk)=$&vmid rise=74
let div16_ok_2p6 = 0
let r26 = 0
if (t26r2 > 0) & (t26r6 > t26r2) & (t26c2 > t26c1) & (t26c1 > 0)
  let r26 = (t26r6 - t26r2) / 4 / ((t26c2 - t26c1) / 64)
  if abs(r26 - 16) < 0.01
    let div16_ok_2p6 = 1
  end
end
echo "div16_ok_2p6 = $&div16_ok_2p6"
.endc
.end
