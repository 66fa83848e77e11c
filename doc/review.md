# NORVA review table

Each finding of the NORVA design review of the plan (R1–R12), and each case of the second review of the plan
(issue 4, cases C1 and C2), with the test or run that shows it closed and its status. A finding is closed only by
a run that was made; rows that later work closes stay open here. "Schematic" means the block's hand-written
SPICE simulated with junction areas and estimated wire loads; nothing is drawn yet.

| # | Finding (short) | Test or run | Status |
|---|---|---|---|
| R1 | FVF mirrors are nonlinear, so a V/R reference alone does not make Icp·R follow vdd | norva_cp servoes its FVF bias so a replica leg carries i_cp × ratio; norva_bias forces vdd/9 across a twin of the filter resistor (bench `bias`: i_cp·R = 0.1994 / 0.1895 / 0.2092 V at tt / ss / ff, vdd/9 = 0.200 / 0.190 / 0.210 V); bench `cp`: Icp 415 / 337 / 520 µA at tt / ss / ff with the resistor corners, so Icp·R follows vdd. The model rows bw_min and bw_max are not built | open: the model's bandwidth rows are not built |
| R2 | A margin of 0.1 turns negative at ff −40 °C and latches the booster | k of the bulk dividers (0.151 for the n booster, 0.222 for the p booster); bench `cp`, rows cp_margin and cp_margin_mc: margin 0.45 at tt, 0.155 at ss, 0.45 at ff; in 20 samples at each corner the least is 0.38 (tt), 0.021 (ss), 0.43 (ff); no sample latched | closed on the schematic by `signoff run` (rows cp_margin, cp_margin_mc), with a thin margin at ss: the p booster's loop gain reaches 0.98 in one sample; its common-mode feedback is pending |
| R3 | The margin as first planned read 1/(1 − x) and passed a latched booster | bench `cp` prints fb_margin = 1 − L, L read by a series injection in a poly strap between each divider tap and its well (the loop broken at the divider's output, driven at its DC point), the worse of the two breaks of both boosters; .op from both unbalanced starts, −1 if latched, and −1 if the two breaks of one booster differ by more than 0.1 (they agree within 0.021 at every corner and in all 60 samples). The planted fault tests/faults/bulk_divider_swapped.patch (the n booster's divider resistors swapped, k → 1 − k) turns cp_margin from met to missed: its breaks read −5.7 and 0.22 | closed on the schematic by `signoff run` (faults check, bulk_divider_swapped caught by cp_margin) |
| R4 | Count windows coarser than the band overlap; preset too low; Kvco too low | preset 0.5·vdd (pump `pre` tap); Kvco 126–151 MHz/V in the 4 GHz band (bench `vco`, tt); overlap ≥ 40 MHz at every corner and both temperatures (rows vco_overlap, vco_fmin, vco_fmax). The search logic and the model's cold lock are not built | open: logic and model not built |
| R5 | fb Gray counter sampled as it changes: false loss of lock | logic not built; the rule (sample on the opposite ref edge, lock within ±1 count, loss only at an accumulated 2) stands in the NORVA architecture, section Logic | open: logic not built |
| R6 | A part calibrated at −40 °C drifts out of the control window at 90 °C | bench `vco` at −40 and 90 °C: one band drifts −73 MHz at 0.45 V (tt), about 0.5 V of control at 141 MHz/V, more than the band span budget allows | open, not met: see the design notes (oscillator drift) |
| R7 | b = 16 and a binary trim miss 55° and have a 20 % step | filter b = C1/C2 ≈ 20 (norva_lf: 45 pF / 1.8 pF drawn + about 0.5 pF on vctrl); the pump's trim is binary (0.5×–2× in 40 µA steps, 10 % of nominal); the geometric decode and the model's phase-margin rows are not built | open |
| R8 | TSPC and buffer out of speed at ss | bench `div16`: first stage divides at 2.6 GHz at ss (limit of division 3.9 GHz at ss, 4.6 at tt, 5.0 at ff); bench `div`: divides 3.5–5.2 GHz at every corner; bench `obuf`: duty 50.5–50.7 % at every corner and 3.65–4.35 GHz; rows div16_2p6, div2_4p6, obuf_duty of signoff/norva.toml | closed on the schematic by `signoff run` (rows of the project's configuration); recheck once drawn |
| R9 | Overlap pulse too wide at ss; switch charge left out of the budget | bench `pfd`: overlap pulse 177.5 ps (tt), 231.8 ps (ss), 139.1 ps (ff), row pfd_pulse (120–250 ps); bench `spe` (phase detector, pump and filter, zero net charge between two offsets): 8.6 ps at tt, 3.5 ps at ss, 26.4 ps at ff | closed on the schematics by `signoff run` (rows pfd_pulse, static_phase at ss); the 26 ps at ff is in the design notes |
| R10 | The static phase error row names an extracted PFD | the row static_phase runs on the schematics of the phase detector and pump; the pending key static_phase_extracted says so until both are drawn | open |
| R11 | Register bus with no clock | logic not built; the rule (bus synchronous to clk62, exported) stands in the NORVA architecture, section Logic | open: logic not built |
| R12 | 0.46 V of UP headroom at 800 µA at ss | bench `cp_trim` at ss: the top code gives 673 µA UP, 671 µA DN (Icp follows (vdd/9)/R with the high resistor corner), UP/DN mismatch 0.44 % over 0.45–1.25 V; at tt the top code gives 831 µA with 0.35 % | closed on the schematic by `signoff run` (row cp_top_code at ss) |
| C1 | No bench starts the bias and oscillator; the search trusts a fixed 3 µs | bench `startup` (supply ramp, pd release) on norva_bias at every corner and at −40 and 90 °C: row bias_startup ≤ 3 µs; the oscillator and dividers' start-up run and the model's start wait are not built | open: the bias part closed by the row bias_startup, the rest pending |
| C2 | model_error_pct diluted by the settled tail: an absurd model passes | the rule for the model bench: the rms difference of the two phase-error responses over the window, divided by the rms of the transistor response over the same window (not by the step); the model is not built | open: model not built |
