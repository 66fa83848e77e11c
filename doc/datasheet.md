# NORVA datasheet

NORVA is a 4.000 GHz integer-N LC clock generator IP on SKY130 (1.8 V ± 5 %, −40 to 90 °C) that clocks the
half-rate 8 Gb/s serial transmitters of a system-on-chip. A 125 MHz reference drives a tri-state phase detector, a
gain-boosted charge pump (cascodes held by positive-feedback OTAs with bulk-driven feedback, servoed
flipped-voltage-follower mirrors), a second-order passive filter, a cross-coupled LC oscillator with a MOS varactor
and a 4-bit bank, and a divider of 32 (CML divide-by-2, TSPC divide-by-16); a CML-to-CMOS buffer gives the
complementary 4.000 GHz outputs. A SystemVerilog controller on the reference divided by two powers the blocks up,
finds the band by counting, trims the pump's current for the loop bandwidth and reports lock. Every circuit is
hand-written SPICE on the kit's devices; the pump and the phase detector are drawn in Magic.

Each figure in this datasheet names the run that made it and what was simulated: the schematic (hand-written SPICE
on kit transistors), an extracted layout (capacitance only), or the model (the behavioural loop of `model/`, fitted
at each corner to that corner's block simulations).

## 1. Block diagram

The diagram below shows the loop, the controller and the bias; `spice/norva_pll.spice` wires the nine blocks.

```
             +--------------- CTRL (SystemVerilog, rtl/norva_ctrl.sv, clk62 = ref/2) --------+
             | start-up sequencer, bank search by count, pump trim, lock, registers           |
             +----+ pfd_en ------+ trim, pre ---------+ band[3:0]   ^ ref, fb --------------+
                  v              v                    v             |
 ref 125 MHz --> [PFD] --up/dn--> [CP] --vctrl--+--> [VCO] ==tp/tn==+==> [OBUF] ==> ckp/ckn 4.000 GHz
                  ^                             |    (coil: pi model,|
                  |                           [LF]     outside)      +==> [DIV2 CML] --2 GHz--> [DIV16 TSPC] --+
                  |                        R-C1 || C2                                                          |
                  +------------------------------------- fb 125 MHz <-------------------------------------------+
 [BIAS] beta multiplier and V/R pump reference: currents to every block
```

N = 32; loop bandwidth (open-loop unity-gain frequency) about 2 MHz (R 8 kΩ, C1 45 pF, C2 counting vctrl's loads
2.29 pF at tt), pump current trimmed from 210 to 830 µA in 16 geometric steps, Kvco 125–170 MHz/V at 4 GHz. The coil is a pi model of Q 10 at
4 GHz outside the drawn blocks (the user's inductor).

## 2. Pins

The IP's pins are the analog block's (`norva_pll`) and the controller's (`norva_ctrl`); the nets between the two
(pd, pfd_en, pre, trim, band, div_rstb, fb) are internal and listed in `doc/interfaces.md`.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.71–1.89 V analog and logic supply; vss ground |
| ref | in | | 125 MHz reference, CMOS rail to rail; rising edges are compared |
| rst_n | in | async | active-low reset of the controller; release is synchronised to clk62 |
| clk62 | out | | ref divided by two (62.5 MHz): the register bus's clock |
| addr[3:0], wdata[7:0], we | in | clk62 | register bus (section 3) |
| rdata[7:0] | out | clk62 | register read data, one clk62 cycle after addr |
| lock | out | clk62 | locked (STATUS bit 0) |
| cal_fail | out | clk62 | calibration failed (STATUS bit 2) |
| ckp, ckn | out | | 4.000 GHz complementary outputs, each sized for a sky130_fd_sc_hd__clkinv_4 and 20 fF of wire |
| oben | in | static | high runs the output buffer; low holds ckp and ckn low |
| vctrl | out | | the control voltage, for observation only (no load beyond a probe) |

## 3. Registers

The bus is synchronous to clk62 (a write takes effect at the clk62 rising edge where we is high; rdata is
registered); writes in the first two clk62 cycles after rst_n rises are ignored. The register table with every
field, reset value and action is the README's section Registers, which this datasheet takes as its own: CONTROL
(enable, recalibrate, manual, auto_recal, clear_unlock), BAND_OVR, TRIM_OVR, STATUS (lock, unlock_seen, cal_fail,
busy), CODES and RESIDUAL. A TRIM_OVR write while manual and locked steps the pump's current in the closed loop
(README, TRIM_OVR).

## 4. Operating conditions

The table below gives the conditions under which every figure of section 5 holds; the corners are the sign-off's.

| Condition | Value |
|---|---|
| Supply | 1.71–1.89 V (1.8 V ± 5 %); corners tt 1.80 V 27 °C, ss 1.71 V 90 °C, ff 1.89 V −40 °C; the pump also at sf (1.71 V, −40 °C) and fs (1.71 V, 90 °C) |
| Temperature | −40 to 90 °C junction |
| Reference | 125 MHz, CMOS, from a kit clock buffer in the benches; its own jitter is not counted in section 5 |
| Output | 4.000 GHz (N = 32); ckp/ckn into a clkinv_4 each and 20 fF |
| Coil | pi model, Q 10 at 4 GHz, outside the drawn blocks |
| Power | about 14 mW at tt with the output buffer (row power, section 5) |

## 5. Results

Every figure in the table below is from one run, the clean-clone CI run of commit 7ff303b (`.ci/run`, empty HOME, 2026-12-24): `signoff run` whole on `signoff/cp.toml` (the
pump drawn, on its merged extraction), `signoff/pfd.toml` (the detector drawn, on its extraction) and
`signoff/norva.toml` (the loop's configuration: the pump's and the detector's extractions in every bench, the other
blocks' schematics). At each corner the table gives the worst value over the row's temperatures and samples (both
ends for a row with a window); sf and fs are the pump's skewed corners. "Netlist" says what was simulated: a layout's
extraction, the schematic, the model fitted to the corner's block runs, or the RTL. The table is written by
`doc/results_table.py` from the run's values. Verdicts of that run: SIGNOFF PASS for `signoff/cp.toml` and
`signoff/pfd.toml`; for `signoff/norva.toml` every row is met but the two on `signoff/pending` (cold_lock and
lock_corners at ff, section 10), and its fault check failed on one fault that the run could not build (the pump's
swapped-divider slip was planted in the schematic but not drawn into the extraction that the configuration
simulates; mended after the run by rebuilding the extraction for that fault, which then fails cp_margin as meant).

Bandwidth (rows bw_min and bw_max) is the loop's open-loop unity-gain frequency, where the phase margin is read; the
closed-loop −3 dB frequency is 1.55–1.64 times it at these margins (the model bench prints both; clean-clone CI run
of b82c0a2). The model reads each band's Kvco from its tuning points, each taken between the tank's 6th and 15th
rising crossings after its oscillator run starts (about 1.5–3.8 ns), less one settling offset measured in one band
at one control voltage (a 240 ns run): its slope at the lock point is not a settled slope. The static phase error at
ss (row static_phase) reads 12.9 ps in this table's run and 14.54 ps in the later clean-clone CI runs of bad4e99
(the README) and b82c0a2.

| Configuration | Row | Limit | tt | ss | ff | sf | fs | Netlist | State |
|---|---|---|---|---|---|---|---|---|---|
| cp | pump_mismatch | ≤ 2 % |  | 1.659 |  |  |  | layout | met |
| cp | pump_margin_skew | ≥ 0.01 |  |  |  | 0.3393 | 0.4902 | layout | met |
| cp | pump_margin_skew_mc | ≥ 0.01 |  |  |  | 0.3245 |  | layout | met |
| norva | vco_fmin | ≤ 3.9 GHz | 3.617 | 3.593 | 3.621 |  |  | schematic | met |
| norva | vco_fmax | ≥ 4.1 GHz | 4.455 | 4.594 | 4.301 |  |  | schematic | met |
| norva | vco_overlap | ≥ 8 MHz | 53.93 | 44.71 | 62.33 |  |  | schematic | met |
| norva | bw_min | ≥ 1.5 MHz | 2.097 | 1.857 | 1.784 |  |  | model fitted to the corner's block runs (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | bw_max | ≤ 2.5 MHz | 2.288 | 2.473 | 1.945 |  |  | model fitted to the corner's block runs (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | phase_margin | ≥ 55 deg | 61.13 | 60.88 | 59.42 |  |  | model fitted to the corner's block runs (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | cold_lock | ≤ 30 us | 14.92 | 14.98 | 33 |  |  | model fitted to the corner's block runs (norva_cp and norva_pfd extracted, the other cells schematic) | not met (pending) |
| norva | jitter | ≤ 1.5 ps | 0.3222 |  |  |  |  | model, with device noise from the schematic (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | jitter_stretch | ≤ 1.1 ps | 0.3222 |  |  |  |  | model, with device noise from the schematic (norva_cp and norva_pfd extracted, the other cells schematic) | stretch, met |
| norva | cp_mismatch | ≤ 2 % |  | 1.659 |  |  |  | norva_cp extracted, the other cells schematic | met |
| norva | cp_margin | ≥ 0.01 | 0.4281 | 0.4069 | 0.4606 |  |  | norva_cp extracted, the other cells schematic | met |
| norva | cp_margin_mc | ≥ 0.01 | 0.417 | 0.3979 | 0.45 |  |  | norva_cp extracted, the other cells schematic | met |
| norva | ref_spur | ≤ -45 dBc |  | -77.48 |  |  |  | norva_cp and norva_pfd extracted, the other cells schematic | met |
| norva | ref_spur_stretch | ≤ -50 dBc |  | -77.48 |  |  |  | norva_cp and norva_pfd extracted, the other cells schematic | stretch, met |
| norva | static_phase | ≤ 15 ps |  | 12.9 |  |  |  | norva_cp and norva_pfd extracted, the other cells schematic | met |
| norva | power | ≤ 36 mW | 14.5 |  |  |  |  | run B: all nine blocks on transistors (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | lock_typical | ≤ 25 ps | 22.32 |  |  |  |  | run A: transistors, the oscillator and dividers on the model (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | lock_corners | ≤ 25 ps | 22.32 | 21.79 | 40.75 |  |  | run A: transistors, the oscillator and dividers on the model (norva_cp and norva_pfd extracted, the other cells schematic) | not met (pending) |
| norva | count_typical | 31.99 – 32.01 | 32 |  |  |  |  | run B: all nine blocks on transistors (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | count_corners | 31.99 – 32.01 | 32 | 32 | 32 |  |  | run B: all nine blocks on transistors (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | correction_typical | ≥ 1 | 1 |  |  |  |  | run B: all nine blocks on transistors (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | correction_corners | ≥ 1 | 1 | 1 | 1 |  |  | run B: all nine blocks on transistors (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | model_agreement | ≤ 20 % | 16.53 | 13.18 | 8.17 |  |  | run B against the model's twin (norva_cp and norva_pfd extracted, the other cells schematic) | met |
| norva | logic_bench | ≤ 0 | 0 |  |  |  |  | RTL (configured) | met |
| norva | logic_cases | ≥ 6 | 16 |  |  |  |  | RTL (configured) | met |
| norva | logic_reset | ≤ 0 | 0 |  |  |  |  | RTL (configured) | met |
| norva | flow_setup | ≥ 0 ns | 1.651 |  |  |  |  | routed logic (stock flow) (configured) | met |
| norva | flow_hold | ≥ 0 ns | 0.1661 |  |  |  |  | routed logic (stock flow) (configured) | met |
| norva | flow_route | ≤ 0 | 0 |  |  |  |  | routed logic (stock flow) (configured) | met |
| norva | vco_stress | ≤ 1.95 V | 1.723 | 1.66 | 1.78 |  |  | schematic | met |
| norva | vco_drift_low | ≥ 0.45 V | 0.7486 | 0.7682 | 0.8811 |  |  | schematic | met |
| norva | vco_drift_high | ≤ 1.25 V | 0.7915 | 0.8779 | 1.045 |  |  | schematic | met |
| norva | pfd_pulse | 120 – 250 ps | 195.3 | 245.1 | 154.1 |  |  | norva_pfd extracted, the other cells schematic | met |
| norva | pfd_skew_up | ≤ 5 ps | 3.015 | 4.204 | 2.939 |  |  | norva_pfd extracted, the other cells schematic | met |
| norva | pfd_skew_dn | ≤ 5 ps | 3.017 | 4.208 | 2.94 |  |  | norva_pfd extracted, the other cells schematic | met |
| norva | div16_2p6 | ≥ 1 | 1 | 1 | 1 |  |  | schematic | met |
| norva | div2_4p6 | ≥ 1 | 1 | 1 | 1 |  |  | schematic | met |
| norva | div2_3p5 | ≥ 1 | 1 | 1 | 1 |  |  | schematic | met |
| norva | obuf_duty | ≤ 3 % | 0.7449 | 0.7713 | 0.7667 |  |  | schematic | met |
| norva | bias_startup | ≤ 3 us | 1.444 | 1.755 | 1.221 |  |  | schematic | met |
| norva | bias_startup_slow | ≤ 3 us | 1.438 | 1.742 | 1.218 |  |  | schematic | met |
| norva | osc_startup | ≤ 3 us | 1.3 | 1.565 | 1.058 |  |  | schematic | met |
| norva | cp_top_code | ≤ 2 % |  | 1.619 |  |  |  | norva_cp extracted, the other cells schematic | met |
| norva | cp_startup | ≥ 1 | 1 | 1 | 1 |  |  | norva_cp extracted, the other cells schematic | met |
| norva | cp_trim_step | ≤ 1 us | 0.7131 | 0.8423 | 0.6512 |  |  | norva_cp extracted, the other cells schematic | met |
| pfd | pfd_static_offset | ≤ 15 ps | 0.033 | 0.038 | 0.03 |  |  | layout | met |

## 6. Plots

The plots below are small PNGs committed with their scripts (`doc/plots/`); each caption names its run and what
was simulated.

![tuning curves at tt](plots/tuning_tt.png)

Tuning curves of the 16 bands at tt, 1.80 V, 27 °C, from the oscillator's schematic with the coil, the bias, the
dividers and the buffer as loads (`signoff sim signoff/norva.toml vco --corner tt --at temp=27`, run of commit
8543bc9 that `rtl/gen_trim_table.py` made for the trim table; drawn by `doc/plots/tuning.py`). Each band is drawn
straight between its points at 0.45 and 1.25 V; the band that holds 4.000 GHz nearest mid-window (band 7) through
its nine points. Shaded: 3.90–4.10 GHz.

![lock transient at tt](plots/lock_transient_tt.png)

The cold start at tt from the model (bench `model` in the clean-clone CI run of 7ff303b; the controller itself runs through d_cosim, the
blocks are the model fitted to that corner's runs on the pump's and the detector's extractions and the other blocks'
schematics): start
wait, band search, fine count, trim settle, lock (`doc/plots/lock_transient.py`).

![phase noise by source at tt](plots/phase_noise_tt.png)

Output phase noise by source at tt, an estimate (bench `noise` in the clean-clone CI run of 7ff303b; `model/noise_budget.py`): the loop's
transfer functions at the corner's measured gain, with the oscillator's impulse sensitivity and the blocks'
device noise from their schematics and the pump's and the detector's extractions; the reference's own noise is the SoC's and not
counted (`doc/plots/phase_noise.py`).

The layouts of the pump and the detector are in sections 8.3 and 9.

## 7. Cold start and calibration

After reset (or CONTROL.enable written from 0 to 1) the controller runs the cold start by itself. The table below
gives its steps in clk62 cycles (16 ns) as `rtl/norva_ctrl.sv` counts them; the model's cold start (bench model,
the controller itself through d_cosim) runs the same sequence.

| Step | What happens | clk62 cycles | Time |
|---|---|---|---|
| Start wait | pd low: bias, oscillator (band 8, vctrl preset to 0.5 vdd) and dividers start; PFD off | 188 | 3.0 µs |
| Bank search | 4-bit successive approximation: each step settles 8 cycles, then counts fb over 64 (128 reference cycles; one count is 31 MHz at the oscillator) | 4 × 72 | 4.6 µs |
| Fine count | the chosen band counted over 256 cycles (512 reference cycles, 7.8 MHz a count); beyond half a band step, one step and a recount | 264 (528) | 4.2 µs (8.4) |
| Trim | the residual picks the pump's trim code from the generated table; the preset stays on and the PFD off while the pump settles to the new current (row cp_trim_step: 1.0 µs) | 94 | 1.5 µs |
| Lock | preset off, PFD on; 32 cycles of settling, then lock after 4 windows of 32 reference cycles each within ±1 count | 32 + 4 × 16 | 1.5 µs |

The sum is 14.8 µs without the recount; the row cold_lock (section 5) gives the model's time to lock at each corner,
which is the later of the lock flag and the time after which the phase error stays under 25 ps. A search that ends
on band 0 or 15 with the count still off sets cal_fail, leaves the loop open with the preset on and never reports
lock. In lock, the count difference accumulated over successive windows reaching 2 clears lock and sets
STATUS.unlock_seen; with CONTROL.auto_recal set, the controller recalibrates (preset on, PFD off, start wait with the
dividers running, search, fine count, trim, lock). The start wait of 3.0 µs is meant to cover the oscillator's start
(row osc_startup, section 5).

## 8. Charge pump (norva_cp)

### 8.1 Function and ports

The pump steers a current Icp into or out of the loop filter while the phase detector's UP or DN pulse is high,
and into a dummy node (held at the output's voltage by a class-AB buffer) while it is low. Icp is set by the
bias block's i_cp (a V/R reference, 25 µA) and by the trim code t3..t0: Icp ≈ 200 µA × 1.0968^code, 0.5× to 2× of
code 8, 210 to 831 µA at tt (bench cp_trim, schematic). The coarse trim switches groups of output legs at their
drains, so the legs' gates keep one load at every code; after a trim step UP and DN are within 1 % of their new
values 0.713 / 0.842 / 0.651 µs later at tt / ss / ff (bench cp_step on the extraction, worst of 8 → 0, 8 → 15, 3 → 15, 8 → 3;
row cp_trim_step, at most 1.0 µs), and the controller holds the preset on and the detector off for 1.5 µs after
writing a code (section 7).
`pre` ties the output to a 0.5 vdd tap of a poly ladder for the controller's calibration.

The ports are listed in the table below, in the subcircuit's order.

| Port | Direction | What it carries |
|---|---|---|
| vdd, vss | supply | 1.71–1.89 V; about 1.15 mA at tt, code 8, both sides steered to the dummy node (bench cp) |
| up, upb, dn, dnb | in | the phase detector's outputs and their complements |
| i_cp | in | the pump reference, 25 µA into an nfet diode |
| i_ota | in | the boosters' and amplifiers' bias, 20 µA into an nfet diode |
| t0–t3 | in | trim code from the controller (static) |
| pre | in | calibration preset: high ties out to 0.5 vdd |
| out | out | to the loop filter and the oscillator's vctrl; window 0.45–1.25 V |

### 8.2 What changed from the 180 nm design, and why

The pump's topology comes from "Charge Pump Using Gain-Boosting and Positive Feedback Techniques in 180-nm Digital
CMOS Process" (Informacije MIDEM, 2022): the flipped-voltage-follower (FVF) nonlinear mirrors of its Section 2.1 and
the positive-feedback OTA of its Section 2.2, which drives a cascode's gate and takes bulk feedback from its other
output through a divider of ratio k = R2/(R1 + R2) (its equation 6). That paper designs for a 100 µA pump with a
0.2–1.79 V output range on one 0.18 µm process; its text gives no device sizes and no value of k (those are in its
figures, which the reference copy does not reproduce), and its OTA is biased at 260 µA into 7 pF. The table below
gives what NORVA changed for SKY130 and for a PLL's loop, and why. NORVA's figures are from the schematic at tt
(1.8 V, 27 °C, code 8, out 0.85 V) unless the row says otherwise.

| Item | 180 nm design (section) | NORVA on SKY130 | Why |
|---|---|---|---|
| Pump current | about 100 µA, fixed (Section 3) | 210–831 µA in 16 geometric steps (200 µA × 1.0968^code), 440 µA at code 8 | The controller trims Icp so that the loop bandwidth holds 1.5–2.5 MHz as the oscillator's gain moves over bands and corners (architecture, section Loop). |
| Output window | 0.2–1.79 V (Section 3) | 0.45–1.25 V | The oscillator's tuning needs no more, and at ss (1.71 V) the cascoded legs keep their headroom at 800 µA. |
| FVF mirror bias V_b1 (2.1) | a fixed V_b1 puts M_10 in triode; the current follows equation (5), which depends on V_b1 − V_tn | V_b1 of each mirror set by a servo amplifier (10 µA tail, pair 20 µm², 21.6 pF dominant pole behind a PI-zero resistor, series RC on the replica drain) so that a replica of 20 output legs carries exactly 4 × i_cp × the fine trim factor; DN copies its replica, UP (a replica of 38 legs) is servoed to a second DN replica of 38 legs | Equation (5) makes Icp move with SKY130's threshold spread over the corners; the servo ties Icp to i_cp and UP to DN, so the mismatch rests on matched replicas, not on the nonlinear law. |
| FVF devices (2.1) | β_9 = β_10 assumed (equation 4) | DN: XM10N nfet w 10 l 1 × 10 (triode), XM11N w 10 l 0.5; UP: XM10P lvt pfet w 5 l 0.5 × 16 (triode), XM11P lvt w 10 l 0.5 | l 1 as the legs so that the thresholds track; the UP follower is lvt because a pfet_01v8 needed 1.0 V of Vsg, above what 1.71 V leaves. |
| Output legs | one current source each side (M_1, M_2) | units of w 10 l 1 at 5 µA: 40 base + 18/26/37 switched legs each side; UP legs pfet_01v8, not lvt; replicas 20 units (DN), 38 (UP and its DN twin) | 1 µm length and 10 µm² a unit for matching: the kit's lvt pfet has 1.9× the threshold mismatch of pfet_01v8. The UP replica and its DN twin set the UP/DN ratio (64 % of its variance at 20 units, by a 1 mV gate step on each device times its σ(Vt)); at 38 units the worst of 20 samples at ss is 1.659 % on the extraction (row pump_mismatch, the clean-clone CI run of 7ff303b). |
| Cascodes (2.2, M_5/M_6 boosted) | sizes not in the text | XMN3 nfet w 10 l 0.15 × 20, XMP3 lvt pfet w 10 l 0.35 × 40: 800 µA at 0.15 V of Vdsat | Headroom at the top code within the 0.45–1.25 V window. |
| Booster OTA (2.2) | FVF-biased split input pairs (M_1–M_4), improved recycling structure (M_11–M_14), bulk-driven common-gate M_5/M_6, active loads; 260 µA, 79 dB, 160 MHz into 7 pF | an input pair (pfet pair with a 30 µA tail for the nfet cascode, nfet pair with a 20 µA tail for the pfet cascode) folded into nfet sinks (n booster) or 10 kΩ poly resistors (p booster); bulk-driven lvt pfets (w 10 l 2 in the n booster, w 20 l 2 in the p booster) as the common-gate stage, on 15 kΩ (n) and 10 kΩ (p) poly source resistors; common-mode feedback by 0.5 MΩ sense resistors, the p booster's referred to a replica of one XMP3 finger; 1.8 pF on each output | The booster only holds a cascode's gate at DC against the steering's kicks, so tails of tens of µA serve (the pump's budget is 2.5 mW; it draws 2.1 mW at tt); the tails are 20–30 µA rather than 10 µA to buy back the gain that the low dividers cost (design notes, norva_cp, skewed corners). The recycling structure and the FVF tails, which the paper adds for gain-bandwidth and slew into 7 pF, are not used. Source resistors rather than current sources: with current sources the bulk drive was degenerated by 1 + g_m·r_o and the loop gain L was 0.01 (design notes, norva_cp). |
| k (2.2, equation 6) | chosen so that 1 − g_mb5·k·r_o5 > 0 and near zero; value not in the text | n booster k = 277/800 = 0.35, p booster k = 138/400 = 0.345; margin 1 − L 0.44 at tt (L 0.56), 0.416 worst nominal of tt, ss and ff (ss) and 0.409 worst of their 60 mismatch samples; 0.350 at sf −40 °C (0.339 on the extraction) and 0.325 worst of its 20 samples on the extraction (bench cp) | A positive-feedback booster latches at L ≥ 1. L follows the transistors' output resistance and body bias, which move apart at the skewed corners (the UP side is pfets): with dividers and sense resistors low against the transistors, L at sf −40 °C is 1.15 (n) and 1.25 (p) times its tt value (1.24 and 1.52 with 2.4 MΩ dividers), and k is set for about 0.35 of margin there; checked over the window, at the top code and in mismatch (design review R3, R18, R22). |
| Divider resistors (2.2, R_1–R_4) | not in the text | 0.8 MΩ (n booster) and 0.4 MΩ (p booster) of res_high_po_0p35 a divider, well straps 3 kΩ; the n booster's k stays well below 0.5, so that a swapped divider latches | The kit's res_xhigh_po model falls with voltage and turns negative far outside the rails, which let the operating point find false states with wells at hundreds of volts (design notes, norva_cp). |
| Bias points | V_b1 and the OTA's bias by ideal sources in the paper's bench | vrn 0.210 V, vrp 1.587 V (vdd − 0.2 V), vcn 1.203 V, vcp2 0.915 V, booster outputs gn 0.904 V and gp 1.128 V, servo outputs vb1n 0.698 V and vb1p 1.292 V (tt, schematic operating point) | Every bias made on chip from i_ota and i_cp through replicas, so that it tracks the corner (the specification allows no ideal source in the IP). |
| Dummy node | not in Sections 2.1–2.2 | a class-AB buffer holds the dummy node nd on out; each side steers to out or nd through a transmission gate to each (UP: 8 µm nfet with 16 µm pfet, the pfets in their own n-well on ap; DN: 8 µm nfet with 8 µm pfet) | While only UP or only DN is on, the whole Icp passes nd; a 10 µA buffer let nd run to the rail and gave a −1.2 ns false offset in the loop (design notes, norva_cp). |

### 8.3 Layout

The pump is drawn in Magic from the kit's device generators by one script (`layout/norva_cp.tcl`, `make layout`):
one finger a generated unit (941 transistor fingers, 12 of them dummies), 36 resistors, 49 MIM units in one array
per capacitor, 452 × 892 µm (4.029 × 10⁵ µm², signoff's figure norva_cp.area_um2). The DN output legs and their three replicas form one common-centroid block of three rows of 63
units, the UP legs and their replica one of three rows of 53, each row ended by a dummy on the rail; the coarse
legs' drain switches lie in a row between each side's common-centroid block and its cascodes, in leg order; each
booster's bulk-driven pfets sit in n-wells of their own, the booster's two sides mirrored about its tail inside a
substrate guard ring, and so do the UP steering pfets, their wells on ap (design review R27); every port is labelled on metal2 at the top edge. `signoff run signoff/cp.toml` checks it:
no DRC error in the kit's KLayout deck and in Magic's full rules, and an LVS match against `spice/norva_cp.spice`.
It is extracted with capacitance only (`make pex`). The steering gate nets (upl, upbl, dnl, dnbl) run in metal from
each driver to each switch's gate contact: 1.56–1.58 kΩ from driver to gate on an extraction that keeps resistance
(outside CI, design review R28), of which 40–44 Ω is metal and the rest the 8 µm finger's own gate poly.

![norva_cp layout](plots/norva_cp_layout.png)

The figure is the drawn layout: the GDS that `make layout` writes from `layout/norva_cp.tcl`, drawn by
`doc/plots/layout_png.py norva_cp`.

### 8.4 The extracted pump in the loop

Every bench of the loop's configuration simulates the pump's extraction (capacitance only, parallel fingers merged)
beside the detector's. The extraction adds wiring and in-cell capacitance to the pump's nodes, mostly coupling
between neighbouring metal3 tracks along the rows and inside the kit's finger cells. Its DC rows hold on
the extraction, as on the schematic (section 5: cp_mismatch, cp_margin, cp_margin_mc,
cp_top_code, cp_startup, cp_trim_step, and in `signoff/cp.toml` pump_mismatch and the skewed corners' margins).

Its pulsed behaviour is not the schematic's. The switch gates and the detector's outputs carry the drawn wiring, so
the switch edges are slower than on the schematic (about 60 ps against 40 ps at tt with the pump's extraction
alone; design notes, norva_cp drawn), both switches of a side are briefly off at each edge, and the UP side loses more charge there than the DN side. The table below gives the
detector and pump's gain near lock (net charge at ±20 ps about the lock point over the pump's DC current) and their
static offset at the logic's trim code, as the model bench measures them on both extractions (the clean-clone CI run of 7ff303b).

| Corner | Trim code | Gain near lock | Static offset (fb late) | Overlap pulse |
|---|---|---|---|---|
| tt | 4 | 1.232 | +16.17 ps | 189.4 ps |
| ss | 4 | 1.171 | +9.49 ps | 238.6 ps |
| ff | 4 | 0.992 | +30.92 ps | 149.4 ps |

The trim table is generated from the gain measured on the extractions (`rtl/gen_trim_table.py`: the spe bench at
tt, Kd 1.167 over the DC current), and the model's bandwidth rows are met at tt, ss and ff in the run of section 5,
on Kvco read as section 5 says. The static offset at ff exceeds the 25 ps of the lock rows: the model's cold start at ff raises the lock flag but its phase error does not stay under
25 ps, and the settling run ends at about 40 ps (rows cold_lock and lock_corners at ff, section 10). Three steerings
were tried (design notes, norva_cp drawn): lvt switches with two-stage drivers (gain near lock 1.5–1.65), the
standard-Vt switches with one-stage drivers kept here, and two-stage drivers with lvt UP nfets, which took the
offset at ff to +8.5 ps on the pump's extraction but the static phase error at ss to 14.998 ps with both
extractions (limit 15; 12.90 ps with the steering kept), so it was not kept. A fourth attempt, on the static
phase bench's decks, found where the charge goes: the UP side loses about 40 ps of each pulse at tt and ff (the DN
side about 9), because the charge that its drain node takes at the pulse's start drains to the dummy node after
the pulse; no circuit has been changed for it yet.

## 9. Phase detector (norva_pfd)

The detector is a tri-state phase-frequency detector: two master-slave flip-flops with keepers, clocked by ref
and fb, a reset loop (a NAND of both outputs and its inverters) that clears both once both are high, and output
stages that give the pump up and dn with their complements upb and dnb, the true output's path through an always-on
transmission gate so that its delay matches the inverted path's, and a weak cross-coupled pair across the two
predrivers that pulls their crossings together. Its overlap pulse (both outputs high after aligned edges) lets the pump's two sides settle before
their currents cancel, so that small phase errors are not lost in a dead zone; the rows hold it at 120–250 ps.

It is drawn in Magic by one script (`layout/norva_pfd.tcl`, `make layout`) in the manner of a standard cell: an
nfet band and a pfet band with a band of local-interconnect tracks between them, vertical gates, shared diffusion,
the UP and DN halves mirrored about the axis; ref, fb and en enter and up, upb, dn, dnb leave on metal4 at the top.
Each signal gate's poly ends in a contact beside its own device and rises in metal1 to its net's track (70 of the
90 signal gates; an nfet's and a pfet's gate of one net are fed each at its own end), and every source is
contacted in metal1 along its whole length (design review R28). The block is 47 × 27 µm (1256.6 µm²) with 161.7 fF
of wiring. `signoff run signoff/pfd.toml` checks it: no DRC error in the kit's KLayout deck and in Magic's full
rules, an LVS match against `spice/norva_pfd.spice` (98 fingers, 9 ports), and its row pfd_static_offset (aligned
ref and fb through kit inverters: |width of up − width of dn| at most 15 ps). The sign-off configuration of the
loop simulates its extraction (capacitance only) in every bench.

The table below gives the detector's figures on its extraction, capacitance only (bench pfd, `signoff run
signoff/pfd.toml` on 82d5ed9, SIGNOFF PASS), and on an extraction that keeps resistance at ss (`signoff extract
layout/extract_rc.toml norva_pfd` into a scratch folder, then bench pfd on that netlist through a scratch
configuration; outside CI).

| Figure | Limit | Extraction tt / ss / ff | With resistance, ss |
|---|---|---|---|
| Overlap pulse (row pfd_pulse) | 120–250 ps | 197.46 / 248.14 / 154.97 ps | 405.63 ps |
| Skew of up against upb (row pfd_skew_up) | ≤ 5 ps | 3.21 / 4.46 / 3.10 ps | 1.68 ps |
| Skew of dn against dnb (row pfd_skew_dn) | ≤ 5 ps | 3.36 / 4.63 / 3.22 ps | 1.00 ps |
| Width of up less width of dn, aligned inputs (row pfd_static_offset, signoff/pfd.toml) | ≤ 15 ps | 0.042 / 0.023 / 0.068 ps | 0.61 ps |
| Supply current at 125 MHz | — | 259.5 / 249.0 / 272.8 µA | — |

The margins are small: the pulse is 1.9 ps under 250 ps at ss, and the skew 0.37 ps under 5 ps at ss. With
resistance the pulse is 1.6 times its capacitance-only figure (the aim is within 10 %; not met): the resistance
extraction puts each gate's terminal at its finger's middle, so half a finger of poly stays between driver and gate
(1.3 kΩ from rst's driver to XMU3, 2.4 kΩ from rstb's to the 10 µm XMU10; 2.2 and 2.7 kΩ before the straps). The
capacitance-only extraction stays the sign-off's netlist; design notes, norva_pfd drawn, has the runs.

![norva_pfd layout](plots/norva_pfd_layout.png)

The figure is the drawn layout: the GDS that `make layout` writes from `layout/norva_pfd.tcl`, drawn by
`doc/plots/layout_png.py norva_pfd`.

## 10. What is not met, and what was not run

This section lists plainly what the figures of section 5 do not cover or do not meet; `signoff/pending` holds the
same list for the sign-off.

- Rows not met, both at ff and both from one cause: cold_lock (the model's cold start raises the lock flag at
  14.93 µs, but its phase error does not stay under 25 ps, so the bench prints 33 µs against 30) and lock_corners
  (run A settles to 40.75 ps against 25). The detector and pump's static offset at ff is +30.92 ps on their
  extractions (section 8.4); three steerings were tried and a fourth attempt traced the cause to the UP side's drain
  node (design notes, norva_cp drawn). At tt and ss both rows are
  met (cold lock 14.92 / 14.98 µs, lock error 22.32 / 21.79 ps).
- The pump's mismatch at the trim's two ends, which TRIM_OVR can set (the project's rows cp_top_code_mc and
  cp_low_code_mc, bench cp_ends: 60 fixed-seed samples at ss over 0.45–1.25 V): 2.326 % at code 15 (sample 51) and
  2.325 % at code 0 (sample 47) against 2 %, on commit 8b0acb4; the specification's row at code 8 is met (section
  5). At code 15 the UP side runs out of headroom at out 1.25 V (UP 1.2 % low at nominal); four attempts that gave
  it more each moved the static phase at ss past 15 ps (design notes, norva_cp drawn). Code 0's miss is one sample's
  random mismatch (nominal 0.42 %).
- The oscillator's bands 12–15 at ss (1.71 V, 90 °C): started at 0.3 V differential they do not hold an
  oscillation at vctrl 0.45 V, nor bands 13–15 at 1.25 V, so fb has no clock or a wrong count there (the project's
  row vco_bands_hold, bench vco_hold: 7 of 32 points fail; `signoff sim signoff/norva.toml vco_hold --corner ss`,
  schematic). The bank search at ss does not end on them (4.000 GHz lies in bands 7 and 8 there), but a band of
  12–15 set by BAND_OVR at ss gives no lock. vco_fmin at ss (3.593 GHz, section 5) is band 15's, read within 5 ns;
  the lowest band that holds at ss, band 11, reads 3.773 GHz at 0.45 V, under the 3.90 GHz limit. Not mended
  (design notes, norva_vco).
- The closed loop on transistors alone at every corner is not run to lock in CI (it takes over 30 minutes a corner):
  the specification's two-run substitute stands in (run A: the settling run with the oscillator and dividers on the
  model fitted at the corner; run B: reference cycles on all nine blocks' transistors started in lock), and `make
  loop-full C=ff` runs the whole transistor loop as a make target.
- Random jitter and phase noise are estimates from simulated sensitivities and device noise (ngspice has no
  periodic noise analysis), not a transient measurement.
- Only the pump and the phase detector are drawn; the filter, the oscillator, the bias, the dividers and the buffer
  are judged on their schematics with estimated wire loads. Both drawn blocks are signed off on extractions with
  capacitance only. One detector run on an extraction that keeps resistance (at ss, outside CI) reads a 405.63 ps
  overlap pulse against 248.14 ps without (section 9); the pump's steering gate nets read 1.56–1.58 kΩ from driver
  to each switch gate on such an extraction, nearly all of it the finger's own gate poly (section 8.3).
- The detector and pump's gain near lock on the extraction is higher than on their schematics at tt and ss (section
  8.4); the trim table is generated from the gain measured on the extractions, and the model's bandwidth rows are
  met, but the margin of the static phase error at ss is about 0.5 ps (14.54 ps against 15 in the clean-clone CI
  run of bad4e99).
- CI cost: the project aims CI at 200 ngspice run-minutes with no single run over 15 minutes (design review R26);
  the clean-clone CI run of 7ff303b took 63.6 minutes on 8 cores, 285 CPU-minutes and 294.1 ngspice run-minutes,
  and the loop bench's run B is one ngspice run of 21–25 minutes a corner on the extractions (`signoff/pending`,
  ci_budget).
- Fractional-N operation is not part of this IP.
