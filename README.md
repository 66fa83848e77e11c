# NORVA

NORVA is a 4.000 GHz integer-N LC clock generator IP on SKY130 (1.8 V ± 5 %, −40 to 90 °C) that clocks the
half-rate 8 Gb/s serial transmitters of a system-on-chip. Its loop is built around a gain-boosted charge pump
whose cascodes are driven by positive-feedback OTAs (bulk-driven pfets in their own n-wells, fed from the
opposite output through a poly divider of ratio k) and whose currents are set by servoed flipped-voltage-follower
mirrors. It calibrates itself: a SystemVerilog controller powers the blocks up, finds the oscillator's band by
counting, sets the pump's current for the loop bandwidth and reports lock. Every circuit is hand-written SPICE on
the kit's devices, simulated in ngspice 45; the loop is also modelled in ngspice (Verilog-A, XSPICE and the
controller itself through d_cosim), fitted at each corner to that corner's block simulations.

Built: the nine blocks on transistors, the controller, the model with its noise budget, the corners, the charge
pump and the phase detector drawn in Magic (DRC and LVS clean, each signed off as a drawn block; the loop's
configuration simulates both extractions in every bench), the reference-spur bench, the controller through the kit's
OpenROAD flow, and the datasheet (`doc/datasheet.md`: pins, registers, operating conditions, results, plots, cold
start, what changed from the 180 nm pump design, and what is not met). What is not met stands in `signoff/pending`.

## Block diagram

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

N = 32 = 2 × 16; reference 125 MHz; loop bandwidth (open-loop unity-gain frequency) about 2 MHz (R 8 kΩ, C1 45 pF,
C2 2.29 pF at tt counting vctrl's loads, pump trimmed from 210 to 830 µA in 16 geometric steps, Kvco 125–170 MHz/V at 4 GHz). Blocks, one
subcircuit a file in `spice/`: norva_bias, norva_pfd, norva_cp, norva_lf, norva_vco, norva_coil (the coil's pi
model, Q 10 at 4 GHz, not a kit device), norva_div2, norva_div16, norva_obuf; `spice/norva_pll.spice` wires them.
Ports and bias currents: `doc/interfaces.md`.

## Results

Every figure below is from one whole sign-off run, `.ci/run` on a clean clone of commit 7ff303b, 2026-12-24, with an
empty HOME on 8 cores: `signoff run` on `signoff/cp.toml` (the pump drawn, on its merged extraction),
`signoff/pfd.toml` (the detector drawn, on its extraction) and `signoff/norva.toml` (the loop's configuration, whose
every bench simulates both drawn blocks' extractions and the other blocks' schematics). "Netlist" says what was
simulated: a layout's extraction, the schematic (hand-written SPICE on kit transistors with junction areas and
estimated wire loads), the model (the behavioural loop of `model/`, fitted at each corner to that corner's block
runs), or the RTL. At each corner the worst value over the row's temperatures (−40 and 90 °C where the row names
them) and mismatch samples is given; sf and fs are the pump's skewed corners. The table is written by
`doc/results_table.py` from the run's values; the datasheet (`doc/datasheet.md`, section 5) carries the same table.
Bandwidth (rows bw_min and bw_max) is the loop's open-loop unity-gain frequency, where the phase margin is read; the
closed-loop −3 dB frequency is 1.55–1.64 times it at these margins (the model bench prints both; clean-clone CI run
of b82c0a2). The model reads each band's Kvco from its tuning points, each taken between the tank's 6th and 15th
rising crossings after its oscillator run starts (about 1.5–3.8 ns), less one settling offset measured in one band
at one control voltage (a 240 ns run): its slope at the lock point is not a settled slope.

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

Since that run (clean-clone CI of bad4e99, 2026-12-25, 80.4 minutes on 8 cores, exit 0; the table above is not yet
regenerated from it): the pump's UP steering switches sit in their own wells and run A runs until settled (design
review R27, R30), so cold_lock (14.92 µs at ff) and lock_corners (run A 10.58 / 18.31 / 18.41 ps at tt / ss / ff)
are met; `signoff/cp.toml` and `signoff/pfd.toml` read SIGNOFF PASS and `signoff/norva.toml` SIGNOFF OPEN, its one
open row the project's spe_tt_ff (16.14 ps at tt, 26.28 ps at ff, limit 15; pending); static_phase reads 14.54 ps
at ss; faults 3 of 3 caught.
The oscillator's hold bench, added later (row vco_bands_hold: every band at ss held for 100 ns from a 0.3 V kick,
with the dividers counting), fails 7 of its 32 points: bands 12–15 do not oscillate at ss (pending; datasheet
section 10).

Verdicts: SIGNOFF PASS for `signoff/cp.toml` and `signoff/pfd.toml`. In `signoff/norva.toml` every row is met but
cold_lock and lock_corners at ff, which stand on `signoff/pending` with their figures and attempts (the detector and
pump's static offset at ff is +30.92 ps on their extractions; datasheet section 8.4); its fault check failed in that
run on bulk_divider_swapped, which the run could not build: the slip was planted in the pump's schematic but not
drawn into the extraction that the configuration simulates. The commits after it rebuild the extraction for that
fault (`build = "make pex"`); with it the fault reads cp_margin −1 to −2.06 (caught). A second clean-clone `.ci/run`, of commit aed896e, passed: every figure of the table equal to 7ff303b's, `signoff/norva.toml` SIGNOFF OPEN (only the pending rows), 3 of 3 faults caught, 57.7 minutes, 269 CPU-minutes, 278.2 run-minutes. Faults caught in the run: fault_filter_cap by phase_margin (23.60° at ff),
fault_bank_search by logic_bench (59 failures), fault_layout_well by the pump's lvs (`signoff/cp.toml`).

Cost: the run took 63.6 minutes on 8 cores, 285 CPU-minutes of user time, and 294.1 ngspice run-minutes summed from
its run folders (`doc/ci_cost.py`; 442 ngspice runs). The loop bench's run B is one ngspice run of 21–25 minutes a
corner on the extractions; both the 200 run-minutes and the 15 minutes a run aimed at are missed (design notes, CI
cost; `signoff/pending`, ci_budget).

## Registers

The controller's registers (rtl/norva_ctrl.sv; NORVA architecture, section Logic). The bus (addr[3:0],
wdata[7:0], we, rdata[7:0]) is synchronous to clk62, the reference divided by two, which the IP exports (design
review R11). A write takes effect at the clk62 rising edge where we is high. rdata is registered: it shows the
register at addr one clk62 cycle later. Writes in the first two clk62 cycles after rst_n rises are ignored (reset
synchroniser). An unknown address (6 to 15) is ignored on write and reads zero. Unused bits read zero.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 enable | 1 | rw | 1 runs the IP: after reset the cold start (pd low, start wait, bank search, fine count, trim, lock) runs by itself. 0 powers it down: pd high, dividers in reset, PFD off, preset on, lock and cal_fail low. Writing 1 from 0 starts a cold start. |
| | | 1 recalibrate | 0 | w, reads 0 | Writing 1 (with enable 1) starts a recalibration: PFD off, preset on, start wait (dividers left running), search, fine count, trim, lock. Clears cal_fail and lock. Ignored while enable is 0. |
| | | 2 manual | 0 | rw | 1 drives band and trim from BAND_OVR and TRIM_OVR at once; a search under way stops and goes to the trim settle (preset on, PFD off for 1.5 µs, while the pump settles to the override's current), then preset off, PFD on, lock detection; a (re)calibration skips the search and trim: start wait, then preset off, PFD on, lock detection. |
| | | 3 auto_recal | 0 | rw | 1 starts a recalibration on loss of lock. |
| | | 4 clear_unlock | 0 | w, reads 0 | Writing 1 clears STATUS.unlock_seen. |
| 0x1 | BAND_OVR | 3:0 | 8 | rw | Band used when manual (to norva_vco b3..b0; a higher code is a lower frequency). |
| 0x2 | TRIM_OVR | 3:0 | 8 | rw | Pump trim used when manual (to norva_cp t3..t0; about 200 µA × 1.0968^code). A write while manual and locked steps the pump in the closed loop at once: the loop's bandwidth moves by about 9.7 % a code, and for up to 1.0 µs (row cp_trim_step; 0.84 µs at ss on the extraction, the clean-clone CI run of 7ff303b) UP and DN are more than 1 % off their new values, which the loop sees as a passing phase offset of about their difference over Icp times the detector's overlap pulse (120–250 ps); this step in the closed loop has not been simulated. Lock detection is not paused. To change the trim without that, write TRIM_OVR before setting manual, or recalibrate in manual. |
| 0x3 | STATUS | 0 lock | 0 | r | Locked: 4 windows of 32 reference cycles each within ±1 count of 32 (and within ±1 in sum). Falls when the count difference accumulated over the windows since lock reaches 2. |
| | | 1 unlock_seen | 0 | r | Sticky: lock was lost since reset or the last clear_unlock. |
| | | 2 cal_fail | 0 | r | The search ended on band 0 or 15 with the fine count still more than half a band step off (3 counts) toward the missing band, or no feedback counted: the loop stays open with the preset on and lock is never reported. |
| | | 3 busy | 0 | r | Start wait, search, fine count, the trim settle (1.5 µs after the code is written, preset on and PFD off) or the PFD's settling under way. |
| 0x4 | CODES | 3:0 band, 7:4 trim | 0x88 | r | The band and trim codes on the outputs. |
| 0x5 | RESIDUAL | 7:0 | 0 | r | Last fine count less 512 (one count = 7.8125 MHz at the oscillator, positive = too fast), two's complement, saturated to −128..127. |

Reset values hold while rst_n is low (asynchronous): pd 1, div_rstb 0, pre 1, pfd_en 0, lock 0, cal_fail 0,
band 8, trim 8, rdata 0, clk62 0.

## Commands

Sign-off is the machine's `signoff` command (installed with the machine; `signoff help`). The project needs it:
it runs the benches at the specification's corners and holds each figure to the locked limits. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list, which is this IP's state until the items of `signoff/pending` are closed.

The main job, the model's cold start at tt (start wait, band search, fine count, trim, lock, with the controller
itself in the loop) and its plot (`doc/plots/lock_transient_tt.png`), a few minutes:

    make sim

The tests, which CI runs through `.ci/run` (build from source, then `signoff run` whole on each configuration in
`signoff/`, then `signoff/pending`):

    make test

Both install what they need (the Python packages numpy and, for the plots, matplotlib) and build the model's
compiled parts (OpenVAF and Verilator); `make test` also draws the pump and the detector (`make layout`: Magic runs
`layout/norva_cp.tcl` and `layout/norva_pfd.tcl` on the kit's device generators) and extracts the pump (`make pex`:
`signoff extract`, then `layout/merge_parallel.py`, which writes each drawn device's parallel fingers as one device of
mult=N m=N; signoff extracts the detector itself). signoff itself runs Magic, Netgen and KLayout for both blocks' DRC
and LVS, and the bench `flow` runs the kit's stock OpenROAD flow on the controller (`flow/run_flow.py`, also `make
flow`). Other targets: `make bench B=cp C=ss` (one bench at one corner through
`signoff sim`), `make loop C=ss` (the loop bench at one corner), `make loop-full C=ff` (all nine blocks on
transistors until settled, about 30 minutes or more), `make drift` (calibrated cold and warmed, and the reverse, in
the model), `make logic` (the controller's bench), `make crossings` (each block's shortest bench at the crossing
corners: slow and cold, fast and hot at 1.71 V, passives against transistors; then the static-phase bench on the
drawn detector and pump at sf and fs, both ends of the temperature range), `make build`.

![lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is from the model: the cold start at tt of the bench `model` in the clean-clone CI run of
7ff303b, fitted to that corner's runs with the pump and the detector extracted (`make sim` runs the same cold start).
Tuning curves (`doc/plots/tuning_tt.png`) are from the oscillator's schematic (`signoff sim signoff/norva.toml vco
--corner tt --at temp=27`, run by `rtl/gen_trim_table.py` at commit 8543bc9; the oscillator has not changed since);
phase noise by source (`doc/plots/phase_noise_tt.png`) is an estimate (impulse sensitivity and device noise, bench
`noise` of the same CI run). The datasheet gives their captions and the layouts' plots.

## Repository

`spice/` blocks · `layout/` the pump's and the detector's Magic scripts, the pump's extraction configuration, the
resistance-keeping extraction's (outside CI) and the fingers' merge · `flow/` the controller through the kit's OpenROAD flow (script and constraints) ·
`benches/` decks, the one script of the model, noise and loop benches (`benches/loop.py`) and the spur bench ·
`model/` Verilog-A oscillator and filter, the model's deck, the d_cosim wrapper, the noise budget · `rtl/` the
controller and its generated trim table (with its generator) · `tb/` the controller's Verilator bench, Icarus reset
test and runner · `signoff/` configuration, the locked limits' copies, pending · `tests/cases/` band tables (with
their generator) and the crossing corners · `tests/faults/` planted slips (bulk_divider_swapped: the pump's bulk
divider resistors swapped, caught by cp_margin; filter_cap_slip: C1's multiplier slipped, caught by the model's
phase_margin; bank_search_wrong_way: the search steps the wrong way, caught by logic_bench; layout_well_merged:
a booster pfet's own n-well drawn into the supply's, caught by the pump's lvs) · `doc/` interfaces,
registers, design notes, the review table (`doc/design_review.rst`), the datasheet, plots · `Makefile` · `.ci/run`.
Design failures and their fixes: `doc/design-notes.md`.
