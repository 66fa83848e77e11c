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

N = 32 = 2 × 16; reference 125 MHz; loop bandwidth about 2 MHz (R 8 kΩ, C1 45 pF, C2 2.29 pF at tt counting vctrl's
loads, pump trimmed from 210 to 830 µA in 16 geometric steps, Kvco 125–170 MHz/V at 4 GHz). Blocks, one
subcircuit a file in `spice/`: norva_bias, norva_pfd, norva_cp, norva_lf, norva_vco, norva_coil (the coil's pi
model, Q 10 at 4 GHz, not a kit device), norva_div2, norva_div16, norva_obuf; `spice/norva_pll.spice` wires them.
Ports and bias currents: `doc/interfaces.md`.

## Results

Every figure below is from one whole sign-off run, `.ci/run` on a clean clone of commit 097dbe9, 2026-12-24, with an
empty HOME (`signoff run` on `signoff/cp.toml` and `signoff/norva.toml`, side by side). The commits after it change
the pump bench (two transients carry its state, 5 µs latch releases; design notes, norva_cp, bench cost: on the
schematic every figure within 0.002, at sf on the extraction four samples no longer read as latched, pending
pump_margin_skew_mc) and give the two configurations their own share of the cores; what was run of them is
`signoff sim` of the pump bench on both netlists at every corner and sample that CI runs, and the fault
bulk_divider_swapped. Later commits change the pump for the trim step (design review R23: coarse legs switched at
their drains, PI zeros in both servos; design notes, norva_cp, fourth round) and add the row cp_trim_step; of the
pump's rows, `signoff sim` of cp, cp_trim, spe, cp_start and cp_step at every corner, temperature and sample that CI
runs reads cp_mismatch 1.371 %, cp_top_code 1.652 %, static_phase 4.83 ps, cp_margin_mc worst 0.282, cp_startup 1;
the loop's benches, the model and the extraction (the layout is not yet redrawn) were not rerun. Verdicts: SIGNOFF OPEN for `signoff/cp.toml` (pump_margin_skew_mc) and for `signoff/norva.toml` (everything that failed is on
`signoff/pending`). "From" says what was simulated: the schematic (hand-written SPICE on kit transistors), the
extracted layout (the pump as drawn, capacitance only), or the model (the behavioural loop of `model/`, fitted at
each corner to that corner's schematic runs). signoff/norva.toml still simulates the pump's schematic (pending
pump_extracted_loop). Corners: tt, ss, ff at the specification's supply and temperature; rows
marked −40/90 °C run at both.

| Row | Limit | tt | ss | ff | Bench | From | State |
|---|---|---|---|---|---|---|---|
| vco_fmin (−40/90 °C) | ≤ 3.90 GHz | | | worst 3.619 (90 °C) | vco | schematic | met |
| vco_fmax (−40/90 °C) | ≥ 4.10 GHz | | | worst 4.296 (−40 °C) | vco | schematic | met |
| vco_overlap (−40/90 °C) | ≥ 8 MHz | | worst 44.65 (−40 °C) | | vco | schematic | met |
| vco_stress (−40/90 °C) | ≤ 1.95 V | | | worst 1.780 (−40 °C) | vco | schematic | met |
| vco_drift_low / high (band chosen at one end of −40..90 °C, read at the other) | 0.45–1.25 V | 0.777–0.807 | 0.799–0.892 | 0.899–1.081 | vco_temp | schematic | met |
| bw_min / bw_max | 1.5 / 2.5 MHz | 1.910 / 1.929 | 1.604 / 2.131 | 2.010 / 2.109 | model | model | met |
| phase_margin | ≥ 55° | 62.7 | 63.3 | 60.6 | model | model | met |
| cold_lock | ≤ 30 µs | 13.44 | 13.57 | 13.44 | model | model (controller by d_cosim) | met |
| jitter (10 kHz–62.5 MHz) | ≤ 1.5 ps (stretch 1.1) | 0.442 | | | noise | estimate from schematic sensitivities and device noise | met |
| cp_mismatch (20 samples) | ≤ 2 % | | 1.412 (sample 1) | | cp | schematic | met |
| pump_mismatch (signoff/cp.toml, 20 samples) | ≤ 2 % | | 1.475 (sample 4) | | cp | extracted layout | met (attempt 4) |
| pump layout: drc, lvs (signoff/cp.toml) | 0 errors, match | | | | drc, lvs | layout (4.10 × 10⁵ µm²) | met |
| cp_margin / cp_margin_mc (60 samples) | ≥ 0.01 | | | worst 0.347 / 0.292 | cp | schematic | met |
| cp_top_code | ≤ 2 % | | 1.511 | | cp_trim | schematic | met |
| cp_startup (−40/90 °C) | 1 | 1 | 1 | 1 | cp_start | schematic | met |
| cp_trim_step (after 8 → 0, 8 → 15, 3 → 15, 8 → 3) | ≤ 1.0 µs | 0.629 | 0.764 | 0.625 | cp_step | schematic (`signoff sim`, not the CI run) | met |
| static_phase (0.45/0.85/1.25 V) | ≤ 15 ps | | 5.19 | | spe | schematic | met |
| power | ≤ 36 mW | 14.00 | | | loop (run B) | schematic | met |
| lock_typical / lock_corners | ≤ 25 ps | 10.95 | 13.87 | 1.21 | loop (run A) | schematic detector, pump, filter, bias; oscillator on the model | met |
| count_typical / count_corners | 31.99–32.01 | 32.0011 | 32.0025 | 31.9998 | loop (run B) | schematic | met |
| correction_typical / corners | 1 | 1 | 1 | 1 | loop (run B) | schematic | met |
| model_agreement | ≤ 20 % | 18.97 | 11.35 | 18.84 | loop (run B and its twin) | model against schematic | met |
| logic_bench / logic_cases / logic_reset | 0 / ≥ 6 / 0 | 0 / 15 / 0 | | | logic | RTL (Verilator, Icarus) | met |
| pfd_pulse | 120–250 ps | | | worst 129.1 | pfd | schematic | met |
| pfd_skew_up / dn | ≤ 5 ps | | | worst 3.93 / 3.93 | pfd | schematic | met |
| div16_2p6, div2_4p6, div2_3p5 | 1 | 1 | 1 | 1 | div16, div | schematic | met |
| obuf_duty | ≤ 3 % | | worst 0.77 | | obuf | schematic | met |
| bias_startup / _slow (−40/90 °C) | ≤ 3 µs | | worst 1.755 / 1.742 (90 °C) | | startup | schematic | met |
| osc_startup (−40/90 °C) | ≤ 3 µs | 2.06 / 2.17 | 999 / 999 (not steady by 3 µs) | 1.48 / 1.72 | osc_start | schematic | not met (pending) |
| ref_spur (stretch −50) | ≤ −45 dBc | | −80.34 | | spur | schematic (the pump's extraction is not yet in the loop's benches, datasheet section 2.4) | met |
| flow_setup / flow_hold / flow_route | ≥ 0 ns / ≥ 0 ns / 0 | | | | flow | — | not built (pending) |

Faults: bulk_divider_swapped caught by cp_margin (−1 at tt), fault_filter_cap by phase_margin (25.9° at ff),
fault_bank_search by logic_bench (59 failures), fault_layout_well by the pump's lvs (wnb joined to vdd). Where
only the worst figure is given, the others are in the run's reports (`build/signoff/norva/report.json`,
`build/signoff/cp/report.json`). The run took 80 minutes on 8 cores (79 by `.ci/run`'s own count), 451 CPU-minutes
(user time of the whole run). The ngspice run-minutes summed from its run folders (`doc/ci_cost.py`, each run's
wall time) come to 862: the two configurations ran side by side with all 8 cores each, so every run took about
twice its time; the commits after it share the cores out. Both are over the 200 run-minutes aimed at, and run B's
closed run is one ngspice run of 15–20 minutes; the cost table by bench and what was cut are in the design notes
(CI cost).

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
| 0x2 | TRIM_OVR | 3:0 | 8 | rw | Pump trim used when manual (to norva_cp t3..t0; about 200 µA × 1.0968^code). A write while manual and locked steps the pump in the closed loop at once: the loop's bandwidth moves by about 9.7 % a code, and for up to 1.0 µs (row cp_trim_step; 0.76 µs at ss) UP and DN are more than 1 % off their new values, which the loop sees as a passing phase offset of about their difference over Icp times the detector's overlap pulse (120–250 ps); this step in the closed loop has not been simulated. Lock detection is not paused. To change the trim without that, write TRIM_OVR before setting manual, or recalibrate in manual. |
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
corners: slow and cold, fast and hot at 1.71 V, passives against transistors), `make build`.

![lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is from the model: the cold start at tt of the bench `model` in the sign-off run of c7acc87 (`make sim` runs the same cold start). Tuning curves
(`doc/plots/tuning_tt.png`) are from the oscillator's schematic (`signoff sim signoff/norva.toml vco --corner tt
--at temp=27`); phase noise by source (`doc/plots/phase_noise_tt.png`) is an estimate from the schematic
(impulse sensitivity and device noise, bench `noise`).

## Repository

`spice/` blocks · `layout/` the pump's and the detector's Magic scripts, the pump's extraction configuration and
the fingers' merge · `flow/` the controller through the kit's OpenROAD flow (script and constraints) ·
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
