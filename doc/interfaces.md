# NORVA block interfaces

What each leaf block of the plan (NORVA architecture, section Blocks) promises its neighbours. Ports are in the
plan's order; every subcircuit is `spice/norva_<block>.spice`. vss is ground; vdd is the corner's supply (1.71,
1.80 or 1.89 V). Digital ports are CMOS, rail to rail, active high unless written otherwise.

## Bias currents

Each current output of norva_bias runs into a diode-connected device that sits in the block that uses it, so the
user's mirror sets its own ratio. Nominal values at tt:

| Port | Direction at the bias block | Nominal | User's diode | Used for |
|---|---|---|---|---|
| i_vco | sinks (nfet output) | 100 µA | lvt pfet diode from vdd in norva_vco (about vdd − 0.67 V) | the oscillator's pfet tail (×40 by size, about 3 mA at tt: the tail sits at the edge of triode) |
| i_div | sources (pfet output) | 50 µA | nfet diode to vss in norva_div2 | CML divider tails |
| i_buf | sources (pfet output) | 50 µA | nfet diode to vss in norva_obuf | CML buffer tails |
| i_ota | sources (pfet output) | 20 µA | nfet diode to vss in norva_cp | the boosting OTAs |
| i_cp | sources (pfet output) | 25 µA = (vdd/9)/R_twin | nfet diode to vss in norva_cp | the pump's V/R reference (the legs trimmed from about 210 to 830 µA) |

`pd` high turns every output off. R_twin is the filter resistor's twin: `sky130_fd_pr__res_high_po_1p41` with
l = 33.5 µm (8.0 kΩ at tt), the same type, width, length and orientation as R in norva_lf, so Icp·R follows vdd
only (design review R1).

## Signals

| From | Port | To | Meaning |
|---|---|---|---|
| reference | ref (125 MHz) | norva_pfd ref | rising edges compared |
| norva_div16 | fb (125 MHz) | norva_pfd fb (and the logic) | rising edges compared |
| norva_pfd | up, upb, dn, dnb | norva_cp | up high while ref leads; upb = not up; dn high while fb leads; dnb = not dn; both high for the reset pulse (120–250 ps) |
| logic | pfd_en | norva_pfd en | low holds up and dn low |
| logic | trim[3:0] | norva_cp t0..t3 | pump current about 200 µA × 1.0968^code (geometric, 209.7–831.4 µA at tt), code 0 lowest |
| logic | pre | norva_cp pre | high ties out to the pump's 0.5·vdd tap (calibration preset) |
| norva_cp | out | vctrl: norva_lf, norva_vco | UP raises vctrl |
| vctrl | | norva_vco | higher vctrl, higher frequency (Kvco > 0) |
| logic | band[3:0] | norva_vco b0..b3 | a high bit switches its bank capacitor in: a higher code gives a lower frequency |
| norva_vco | tp, tn | norva_coil, norva_div2 inp/inn, norva_obuf inp/inn | the tank, 4 GHz differential |
| norva_div2 | o (2 GHz, CMOS) | norva_div16 clk | |
| logic | div_rstb | norva_div16 rstb | low holds fb low and the stages reset |
| norva_obuf | ckp, ckn | the transmitters | 4 GHz complementary, each into a sky130_fd_sc_hd__clkinv_4 and 20 fF of wire |
| logic | oben | norva_obuf en | high runs the buffer; low turns it off with ckp and ckn held low |
| logic | pd | norva_bias pd | high powers the bias down |

Loop sign: ref leads fb → UP → vctrl rises → frequency rises → fb edges come earlier → the error shrinks.

## The controller

rtl/norva_ctrl.sv, module norva_ctrl, on the SoC's side of the IP: inputs ref_clk (the 125 MHz reference), fb
(from norva_div16), rst_n (asynchronous, active low), the register bus addr[3:0], wdata[7:0], we (synchronous to
clk62); outputs clk62 (ref/2, exported), band[3:0] and trim[3:0] (to norva_vco b3..b0 and norva_cp t3..t0),
pre, pfd_en, div_rstb, pd, lock, cal_fail and rdata[7:0]. Every control output is registered. Registers: the
README's register table.
