=====================
NORVA review table
=====================

Each finding of the NORVA design review (the review of the plan, R1–R12; the review of the first loop,
R13–R21; the review of the drawn pump, R22–R26; the review of the drawn detector and the extracted loop, R27,
R28, R30 and R31, its R29 not yet taken up), each case of the second review of the plan (C1, C2) and a fault found on
the pump's top trim code in mismatch samples (T1) and one on the oscillator's high-capacitance bands at ss (V1), with its severity, its fix or the reason for
none, the test or run that covers it, and where it stands. "Schematic" means the blocks' hand-written SPICE
simulated with junction areas and estimated wire loads. The pump and the phase detector are both drawn and signed
off as drawn blocks (``signoff/cp.toml``, ``signoff/pfd.toml``), and the loop's configuration
(``signoff/norva.toml``) simulates both extractions in every bench that holds them (the pump's merged extraction,
the detector's Magic extraction); "schematic" then means the other blocks' hand-written SPICE. "Model" means the
behavioural loop of ``model/``, fitted at each corner to that corner's block simulations. A finding is closed only
by a run that was made; the run is named. Figures in the Status column are from one run, the clean-clone CI run of
7ff303b (``.ci/run`` on a clean clone with an empty HOME, 2026-12-24, 8 cores, 63.6 minutes wall; ``signoff/pfd.toml``
and ``signoff/cp.toml`` SIGNOFF PASS, ``signoff/norva.toml`` SIGNOFF FAIL only because its fault bulk_divider_swapped
could not run, with cold_lock and lock_corners missed at ff and pending), unless another run is named beside them.

Severity: **high**, the loop cannot lock, calibrate or meet a binding row; **medium**, a binding row is met only
by luck or by a figure that a bench does not measure; **low**, a rule of the specification is broken without a
row moving.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 25 12

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - R1
     - The pump's flipped-voltage-follower mirrors are nonlinear, so a V/R reference alone does not make Icp·R
       follow vdd: the bandwidth lands near 2.9 MHz at ss and 1.2 MHz at ff after a typical-corner trim table.
     - high
     - A servo sets the mirrors' bias so that a replica leg carries exactly the V/R reference (vdd/9 across a
       twin of the filter resistor); the UP and DN legs copy the replica.
     - Bench ``bias`` (i_cp·R against vdd/9 at each corner); bench ``cp_trim`` (Icp at every code and corner);
       model rows bw_min, bw_max at every corner.
     - closed on the pump's extraction and the model: Icp 209.6 / 439.9 / 831.9 µA at codes 0 / 8 / 15 at tt,
       169.8 / 356.3 / 674.0 at ss, 264.4 / 555.0 / 1048.7 at ff (loop bench), every code at ss from bench
       ``cp_trim``; bandwidth 2.097–2.288 / 1.858–2.473 / 1.784–1.945 MHz at tt / ss / ff (model rows bw_min,
       bw_max). Bench ``bias`` (i_cp·R against vdd/9) is not run by this run (no row uses it), and no run of it
       is named in the design notes: that figure is not quoted
   * - R2
     - A feedback margin of 0.1 turns negative at ff −40 °C and in mismatch samples: the booster latches and
       the loop cannot lock.
     - high
     - k of the bulk dividers sets the margin 1 − g_mb·k·r_o ≥ 0.35 at tt, designed at ff first.
     - Rows cp_margin (every corner) and cp_margin_mc (20 samples at each corner), bench ``cp``.
     - closed on the extraction: margin worst 0.4069 over tt, ss and ff (ss; 0.4281 / 0.4069 / 0.4606), worst of 20
       samples a corner 0.3979 (ss sample 1), over out 0.45–1.25 V and the top code, no run latched (rows
       cp_margin, cp_margin_mc)
   * - R3
     - The margin as first planned read 1/(1 − x): a margin of 0.005 printed as 200, and a latched booster
       could pass.
     - high
     - fb_margin = 1 − L, L read by a series injection between each divider tap and its well, the loop broken
       there and driven at its DC point; both unbalanced starts; −1 when latched or when the two breaks of one
       booster disagree. The planted slip swaps a divider's resistors (k → 1 − k).
     - Bench ``cp``; the faults check (bulk_divider_swapped caught by cp_margin).
     - closed on the extraction: the clean-clone CI run of aed896e (57.7 minutes, every figure equal to 7ff303b's)
       catches bulk_divider_swapped by cp_margin (3 of 3 faults caught) after the fault rebuilds the extraction
       (``build = "make pex"``); in the run of 7ff303b it could not run (the slip patched only the schematic)
   * - R4
     - One count of a 256-cycle window was coarser than the band overlap; the preset sat too low; a band chosen
       fast needed vctrl ≈ 0.3 V and never locked.
     - high
     - Preset at 0.5·vdd; successive approximation on 128-cycle windows, then a 512-cycle fine count with one
       step and a recount; Kvco 100–180 MHz/V; overlap ≥ 40 % of a step.
     - Rows vco_overlap, vco_fmin, vco_fmax at both temperatures; the logic bench's band-edge case; model row
       cold_lock at every corner.
     - closed for the search: overlap ≥ 44.71 MHz at every corner and temperature (row vco_overlap, ss −40 °C);
       the logic bench's cases band_edge, range_edge_low and range_edge_high, 0 failures; the model's cold start
       calibrates at every corner (cal_fail 0, lock flag at 14.933 µs). Row cold_lock 14.92 / 14.98 µs at tt /
       ss, and 33 µs at ff, where the phase error never stays under 25 ps (the static offset, R21; pending
       cold_lock)
   * - R5
     - The fb counter was sampled as it changed: windows read 31, 32 or 33 in lock, so loss of lock was flagged
       while locked and recalibration dropped the transmitters' clock.
     - high
     - Sample on the opposite reference edge; lock within ±1 count; loss of lock only when the accumulated
       difference reaches 2.
     - Logic bench case "fb aligned to ref with jitter" (no false unlock); the model's cold start.
     - closed in the logic bench: case aligned_jitter, fb aligned to ref with 39.8 ps rms jitter over 63999 fb edges
       (2000 windows), 0 failures, no false unlock; case slow_slip drops lock at 1.54 cycles of slip
   * - R6
     - A part calibrated at −40 °C drifts out of the control window at 90 °C and unlocks in service.
     - high
     - A temperature-compensating varactor slice (slice T, 480 units a side) whose wells sit on a voltage that rises with temperature (a copy of the bias's current into positive-coefficient poly), buffered so that it settles fast.
     - Rows vco_drift_low and vco_drift_high (bench ``vco_temp``); ``make drift`` in the model.
     - closed on the schematic: drift at the preset −6.4 / −16.2 / +24.1 MHz at tt / ss / ff (was −70 MHz), lock
       points of a band chosen at one end within 0.749–1.045 V at the other (rows vco_drift_low, vco_drift_high,
       bench ``vco_temp``); ``make drift`` in the model (tt, model; a run outside CI whose commit the design notes
       do not record): calibrated at −40 °C and warmed to 90 °C it stays locked at 0.801 V, calibrated at 90 °C
       and cooled at 1.009 V
   * - R7
     - With b = 16 and the sampling lag the margin misses 55° at 2× bandwidth; a binary trim has a 20 % step
       at its bottom.
     - medium
     - b = C1/C2 ≈ 20 counting everything on vctrl; the trim decoded geometrically, ≈ 9.7 % a code.
     - Model rows phase_margin, bw_min, bw_max at every corner; bench ``cp_trim`` (Icp at all 16 codes).
     - closed: C1 45.45 pF against 2.412 pF on vctrl at tt (filter 1.151, oscillator 1.036, pump 0.225; loop
       bench), so b = C1/C2 = 18.8; the trim is geometric (UP 170.3–674.1 µA at ss, 8.7–10.5 % a step, bench ``cp_trim`` on
       the extraction; 209.6–831.9 µA at tt, loop bench); phase margin 61.1 / 60.9 / 59.4° at tt / ss / ff (model
       row phase_margin)
   * - R8
     - At ss a kit-cell TSPC stage and a 4 GHz CMOS buffer run out of speed.
     - high
     - The project's own TSPC sized for ≥ 2.6 GHz at ss; buffer stages of fanout ≤ 2 sized at ss with a duty
       loop.
     - Rows div16_2p6, div2_4p6, div2_3p5, obuf_duty, count_corners.
     - closed on the schematic: rows div16_2p6, div2_4p6, div2_3p5, obuf_duty met at tt, ss and ff (obuf duty
       error ≤ 0.771 %); at the four crossing corners 0.63–0.87 % (``make crossings``, design notes, norva_obuf, second round);
       count_corners 32.00005 / 32.00096 / 31.99992 at tt / ss / ff (loop, run B, both extractions)
   * - R9
     - The overlap pulse grows to 450–600 ps at ss and the switches' net charge was left out: static phase
       error 16–18 ps against 15.
     - high
     - Overlap pulse 120–250 ps over the corners; every term budgeted at ss; dummy switches.
     - Rows pfd_pulse and static_phase (worst over the window at ss).
     - closed on the extractions: overlap pulse 154.1–245.1 ps over tt, ss and ff, worst 245.1 ps at ss (row
       pfd_pulse, the detector's extraction); static phase error at ss 12.90 ps worst over the window (row
       static_phase, both extractions)
   * - R10
     - The static phase error row names an extracted detector, while the plan drew only the pump.
     - medium
     - The detector is drawn in the last step; until then the pending key static_phase_extracted says that the
       row runs on the schematics.
     - The detector's and the pump's analog configurations, later.
     - closed on the extractions: both blocks are drawn and signed off (``signoff/cp.toml``: drc, lvs, pex pass,
       pump_mismatch 1.659 % on the extraction; ``signoff/pfd.toml``: drc, lvs, pex pass, pfd_static_offset 0.038
       ps worst), and ``signoff/norva.toml`` simulates both extractions in every bench; row static_phase at ss
       12.90 ps (limit 15): 7.97 / 12.90 / 12.18 ps at out 0.45 / 0.85 / 1.25 V (bench ``spe``)
   * - R11
     - The register bus had no clock; a ref/2 logic clock catches a one-cycle strobe only half the time.
     - medium
     - The bus is synchronous to clk62, which the IP exports.
     - Logic bench register cases.
     - closed in the logic bench: case registers (writes, reads, overrides and an unknown address, ignored, reads
       zero), 0 failures
   * - R12
     - At 800 µA (2× trim) the UP side has about 0.46 V of headroom at 1.71 V.
     - medium
     - Sizes checked at the top code at ss.
     - Row cp_top_code (bench ``cp_trim`` at ss).
     - closed on the extraction: 1.619 % at the top code at ss (row cp_top_code)
   * - R13
     - Kit transistors carried ``m=N`` without ``mult=N``, so N copies had one copy's mismatch: cp_mismatch and
       cp_margin_mc were measured on a far worse matched pump than the one drawn; with mult added the pump still
       gave 0.9–6.3 % in 8 samples at ss.
     - high
     - ``mult=N m=N`` on every kit transistor of N copies; matching area in the replicas, legs, servos and FVF
       mirrors.
     - Rows cp_mismatch (attempt 2) and cp_margin_mc rerun.
     - closed on the extraction: ``mult=N m=N`` everywhere (varactors ``vm=N``, the kit's own multiplier);
       cp_mismatch 1.659 % worst of 20 samples at ss (sample 8; limit 2 %; 1.68 % at its attempt 2, design notes,
       norva_cp), the same in ``signoff/cp.toml``'s pump_mismatch; cp_margin_mc worst 0.3979
   * - R14
     - The bank switches exceed the 1.8 V devices' rating whenever their bit is off: 2.19–2.56 V every cycle.
     - high
     - The off bank nodes biased at 0.5·vdd from a buffered ladder tap; the on switches' gates driven to 0.92·vdd.
     - Row vco_stress (worst terminal voltage of the bank switches and the pair over a cycle, every corner,
       −40 and 90 °C, ≤ 1.95 V).
     - closed on the schematic: 1.645–1.780 V at every corner and both temperatures (row vco_stress; was
       2.19–2.56 V)
   * - R15
     - The loop bandwidth landed 17–23 % above the 2.0 MHz centre: the detector's gain is 1.13, the pump gives
       415 µA at the nominal code, and the trim used Kvco away from the lock point; bw_max failed at ff.
     - high
     - The trim table targets Kd·Icp(code)·R·Kvco at the lock point as measured.
     - Model rows bw_min, bw_max, phase_margin at every corner.
     - closed in the model: trim table generated from the measured Kd·Icp(code)·R·Kvco at the lock point (model
       rows at codes 3–5; the logic's code 4 at every corner); bandwidth 2.097–2.288 / 1.858–2.473 / 1.784–1.945
       MHz at tt / ss / ff, margin 61.1 / 60.9 / 59.4° (model rows)
   * - R16
     - The static phase error bench ran at one control voltage; at ss it read about 35 ps at 1.25 V.
     - high
     - Equal 16 µm steering switches on both sides; the dummy-node buffer's cascodes at l 1 and its nfet pair widened (2–4 mV offset); 8/16 µm local switch drivers, so the steering edges are short against the overlap pulse.
     - Row static_phase, the worst of out = 0.45, 0.85 and 1.25 V at ss; the same at tt and ff outside the row.
     - closed on the extractions: worst of 0.45 / 0.85 / 1.25 V at ss 12.90 ps (7.97 / 12.90 / 12.18 ps; row
       static_phase, limit 15); tt and ff are not run by this run
   * - R17
     - The capacitance on vctrl is about twice the planned 0.5 pF, so b fell to 13–15 and the run-A stand-in
       settled a different loop.
     - medium
     - The oscillator bench prints vctrl_cap_pf (a step up and down, in oscillation); norva_lf's C2 drawn 1.13 pF; the model and the spe bench carry the measured value; the slices' gate resistors 5 kΩ and 2.3 kΩ, so the capacitance is one value across the loop's band.
     - The oscillator bench's vctrl_cap_pf; model row phase_margin at every corner.
     - closed: the oscillator bench reads 0.84–1.20 pF over the corners and temperatures (vctrl_cap_pf); the loop
       bench reads vctrl's capacitance in oscillation after its settling run: 1.036 / 0.806 / 1.131 pF at tt / ss
       / ff, and with the filter's C2 (1.151 / 1.291 / 1.018 pF) and the pump 2.412 / 2.318 / 2.390 pF on vctrl;
       phase_margin holds (61.1 / 60.9 / 59.4°)
   * - R18
     - The pump's margin was measured at one operating point; at ss the p booster's loop gain reached 0.98 in a
       sample and the margin fell to 0.068 at out 0.45 V; a positive-feedback booster has a second DC state.
     - high
     - Margin and latch test at out 0.45, 0.9, 1.25 V at codes 8 and 15, worst taken; common-mode feedback of the p booster referred to a replica of a cascode finger; the servos' capacitors split between the rails for start-up.
     - Rows cp_margin and cp_margin_mc over out 0.45, 0.9, 1.25 V and the top code; row cp_startup.
     - closed on the extraction but for convergence: margin worst of six points per run (cp_margin 0.4069,
       cp_margin_mc 0.3979); row cp_startup met at every corner at −40 and 90 °C; every DC point of the pump still
       needs gmin stepping (open, design notes). The latch test is a 6 µs transient from both pushes: over this
       run's 107 pump runs on the extraction none latched and the two pushes end at most 0.24 µV apart; it had
       found the common-mode loops ringing, mended by 0.1 pF across each sense resistor (design notes, norva_cp
       drawn)
   * - R19
     - The divider and buffer benches biased their blocks from ideal sources and drove them with ideal sines.
     - low
     - The divider and buffer benches take their bias from norva_bias and their input from a driven tank (a sine behind the tank's loss resistance and capacitance, kit poly and MIM); div16 from a kit clock buffer.
     - Rows div2_4p6, div2_3p5, div16_2p6, obuf_duty rerun.
     - closed on the schematic: rows met at tt, ss, ff (div2_4p6, div2_3p5, div16_2p6 1 at each; obuf_duty
       0.745 / 0.771 / 0.767 %)
   * - R20
     - The detector, pump, oscillator and bias schematics carried no estimated wire loads, and project files
       cited issue numbers.
     - low
     - Estimated wire loads, marked as such, on every net that leaves or crosses a block; files cite the review
       table's items.
     - Every block bench and the loop rerun in the whole sign-off run.
     - closed: estimated wire loads on every block's nets, marked as such; files cite the review table's items
   * - R21
     - The full transistor loop at ff ended at 41 ps and drifting; the two-run substitute read 15 ps there,
       since its stand-in lacked the varactors' charge on vctrl and the tank's slow settling; the pump's static
       offset at ff (26 ps) alone exceeded lock_corners.
     - high
     - The pump's static offset brought to ≤ 8.6 ps at every out and corner (local drivers); the oscillator settles within 1 MHz in 20–52 ns after start (buffered slice and bank bias); run A's oscillator is the model's, fitted at the corner with vctrl's capacitance and the settling; the loop bench leaves the oscillator 60 ns open loop before the detector starts.
     - Row lock_corners; spe at ff outside the row; ``make loop-full C=ff``.
     - open on the extractions: the detector and pump's static offset at the lock point is +15.66 / +9.78 /
       +30.60 ps at tt / ss / ff (loop bench, the logic's code 4), and row lock_corners (run A: oscillator on the
       model, with vctrl's capacitance and both settling terms) reads 22.32 / 21.79 / 40.75 ps, missed at ff
       (limit 25; pending lock_corners, with its attempts). Closed on the schematics before the extractions went
       in: lock_corners 10.58 / 15.68 / 1.10 ps (the sign-off run of 257f16a); the full transistor loop from a
       250 ps error for 1 µs (``benches/loop.py --mode full --settle 1e-6``, schematic, 2026-12-22, design notes,
       the model and the loop bench) ends at 5.25 / 15.55 / 4.44 ps, under 25 ps from 544 / 768 / 472 ns. A fourth
       attempt on the spe bench's decks (design notes, norva_cp drawn) traced the offset to the UP side, which
       loses about 40 ps of each pulse at tt and ff against about 9 on the DN side; no circuit changed yet
   * - R22
     - The boosters' margin nearly ran out at the skewed corner sf (1.71 V, −40 °C): 0.028 on the schematic, and of
       20 mismatch samples three latched; a k set at tt, ss and ff does not hold where the p and n devices move
       apart.
     - high
     - Each booster's resistance set mostly by its poly dividers and sense resistors (n: 0.8 MΩ, k 0.35; p: 0.4 MΩ,
       k 0.345; sense 0.5 MΩ) rather than by the transistors' output resistance, bulk-driven pfets l 2, input tails
       30 µA (n) and 20 µA (p), so that L moves 1.15 / 1.25 times its tt value at sf −40 °C (was up to 1.52).
     - Rows pump_margin_skew (sf and fs, −40 and 90 °C) and pump_margin_skew_mc (20 samples at sf) in
       ``signoff/cp.toml`` on the extraction; cp_margin, cp_margin_mc on the schematic.
     - closed on the extraction: pump_margin_skew 0.3393 / 0.4008 at sf −40 / 90 °C and 0.4902 / 0.5352 at fs −40
       / 90 °C, worst 0.3393 at sf −40 °C; pump_margin_skew_mc worst 0.3245 of 20 samples at sf (sample 7; all
       0.3245–0.3484, none latched), ``signoff/cp.toml`` SIGNOFF PASS; in ``signoff/norva.toml``, now on the
       extraction, cp_margin worst 0.4069 (ss) and cp_margin_mc worst 0.3979 (ss sample 1)
   * - R23
     - The pump rang for about 2.5 µs after a trim step (UP's servo at 25° of margin), and the controller turns the
       detector on one clk62 cycle after writing the code; no bench took a step.
     - high
     - Bench ``cp_step`` (8 → 0, 8 → 15, 3 → 15, 8 → 3 from settled states, out 0.85 V) and row cp_trim_step (≤ 1.0 µs at
       tt, ss, ff). Coarse legs switched at their drains, so a step up no longer dumps the legs' gate charge on the
       FVF nodes; a PI zero in each servo (21.6 pF behind 5 and 10 kΩ), the UP servo's pair degenerated by 50 kΩ
       (was 100), leg gates fed through 10 kΩ. The
       controller holds the preset on and the detector off for 1.5 µs (TRIM_SETTLE, 94 clk62 cycles) after writing
       the code, also when manual is set during a search; the model's cold start runs the same logic through
       d_cosim.
     - ``signoff sim signoff/norva.toml cp_step --corner tt,ss,ff``; the servo margins by ``doc/servo_margin.py``;
       the logic bench's check of every PFD start against the last trim change and its case manual_mid_search;
       cold_lock.
     - closed on the extraction: row cp_trim_step 0.713 / 0.842 / 0.651 µs at tt / ss / ff (worst step 8 → 3, UP
       side; limit 1.0 µs), inside the controller's 1.5 µs trim settle by 0.66 µs at least; the logic bench's 16
       cases (logic_cases), 0 failures, manual_mid_search among them; cold_lock 14.92 / 14.98 µs at tt / ss and 33
       µs at ff, where the loop calibrates and raises the lock flag at 14.933 µs but its phase error does not stay
       under 25 ps (the static offset, R21; pending cold_lock). The servo margins (``doc/servo_margin.py``) are
       not run by CI: design notes, norva_cp drawn
   * - R24
     - The model took the detector and pump's gain and static offset from a charge deck at trim code 8, while the
       trim table puts the loop at codes 3–5 (at tt +5.44 ps at code 8, +10.27 ps at code 3, the review's run).
     - medium
     - The charge deck runs at the code that the trim table gives for the band and residual of the logic's search
       on the settled table; the model's cold start is checked to choose that code, and the deck runs again at the
       logic's code otherwise.
     - Model rows and model_agreement (benches ``model``, ``loop``), noise (bench ``noise``).
     - closed: the logic chose code 4 at every corner, and the detector and pump ran at it: loop bench gain
       1.233 / 1.172 / 1.012, static offset +15.66 / +9.78 / +30.60 ps at tt / ss / ff; model bench 1.232 /
       1.171 / 0.992, +16.17 / +9.49 / +30.92 ps (at tt and ss the charge deck ran first at code 5 and again at
       the logic's code 4; at ff at code 4 directly); model_agreement 16.53 / 13.18 / 8.17 %
   * - R25
     - Every pump figure on the extraction stands on the merged netlist (parallel fingers as one device), which was
       never compared with Magic's own, and which averaged ad/as without turning reversed fingers.
     - medium
     - Reversed fingers' junctions swapped before the mean; fingers merge only when every other parameter agrees;
       m and mult must agree.
     - Pump bench and static phase error bench at ss, merged against Magic's unmerged netlist (design notes,
       norva_cp drawn).
     - closed: no finger is reversed on that layout, so the netlist is the same byte for byte; per net it carries
       Magic's gate, junction, MIM and wiring capacitance; at ss the pump's mismatch is 0.33746 % in both, and the
       static phase error 14.403 ps merged against 14.394 ps unmerged at 0.85 V (within 0.01 ps at 0.45 and 1.25 V)
       (``signoff sim`` on scratch configurations, on the pump as drawn before its fourth round, design notes,
       norva_cp drawn; not part of this run)
   * - R26
     - CI takes 85–94 minutes on 8 cores and about 450 ngspice run-minutes, and would not finish within 120 minutes
       on a 2-core machine.
     - medium
     - At most 200 run-minutes with no ngspice run over 15 minutes, with no row, corner, sample or fault removed.
     - The clean-clone CI's wall time and run-minutes (design notes, CI cost).
     - open: this run took 63.6 minutes wall on 8 cores ("real 63m37.9s"), 285 CPU-minutes of user time and 294.1
       ngspice run-minutes (``doc/ci_cost.py``: 442 ngspice runs in 165 run folders); its longest single ngspice
       run is the loop bench's run B at ff, 24.5 minutes (21.3 at ss, 23.5 at tt); at most 200 run-minutes and
       no run over 15 minutes are not reached (pending ci_budget; design notes, CI cost)
   * - R27
     - The UP pfet switches (XSUOP, XSUDP) sat in the vdd well: the threshold 0.84–0.98 V at out 0.85 V, so neither UP
       switch conducted while the gates crossed, the UP side lost about 40 ps of each pulse, and the static offset
       followed that threshold (+9.5 / +16 / +31 ps at ss / tt / ff): lock_corners and cold_lock missed at ff.
     - high
     - Both UP pfet switches in their own n-well on ap; the UP nfets and the four DN switches 8 µm (the UP pfets
       stay 16 µm for the top code's drop). Seven attempts in the design notes (norva_cp drawn).
     - Bench ``spe`` at tt, ss and ff (code 8 and code 3, the loop's edges); rows static_phase, spe_tt_ff,
       lock_typical, lock_corners, cold_lock.
     - partly closed (single runs on a3b7a45, ``signoff sim signoff/norva.toml BENCH --corner C``): cold_lock
       14.923 µs at ff (model); run A settles at +10.57 / +18.01 / +18.25 ps at tt / ss / ff, lock error 10.57 /
       18.31 / 18.41 ps (limit 25); static_phase 14.54 ps at ss. Open: spe_tt_ff, 16.14 ps at tt and 26.28 ps
       at ff (code 3, out 0.85 V; limit 15), pending
   * - R28
     - The detector's drawing put 1.7–3.1 kΩ from driver to gate on rst, rstb, n and xu2; with resistance
       extracted, at ss, the overlap pulse read 457 ps (245 without) and the skews 7.0 / 8.7 ps.
     - medium
     - Each gate's poly contacted beside its own device and strapped in metal1 to its net (70 of 90 signal
       gates), sources contacted along their length; the pump's steering gate nets run in metal to each gate.
       The sign-off's netlist stays capacitance only.
     - A run of bench ``pfd`` at ss on an extraction that keeps resistance (``layout/extract_rc.toml``, outside
       CI); ``signoff/pfd.toml``.
     - partly closed: skews 1.68 / 1.00 ps, width difference 0.61 ps with resistance at ss; the pulse 405.63 ps
       against 248.14 ps capacitance-only, not within 10 % (Magic puts each gate's terminal at its finger's
       middle: half a finger of poly stays in every path). The pump's steering gate nets: 1.56–1.58 kΩ driver
       to gate, 40–44 Ω of it metal. ``signoff/pfd.toml`` SIGNOFF PASS on 82d5ed9 (pulse 248.14 ps at ss)
   * - R30
     - Run A stopped at 1.07 µs while its error still rose (settled it read 27.2 / 29.0 ps at tt / ss); the
       charge deck and the spe bench drove ref and fb through equal buffers, run A's fb edge was the model's
       35 ps, the divider's is 49–53 ps.
     - high
     - Run A runs until its 10-cycle mean moves under 1 ps in 0.5 µs (2 µs, then 4 µs; row lock_settled); the
       charge, spur and spe decks take fb from the divider and ref from the clock buffer; the oscillator model's
       edge set to the divider's; spe at code 8 and at the trim table's lowest code 3, the worse judged.
     - Rows lock_settled, lock_typical, lock_corners (bench ``loop``), static_phase and spe_tt_ff (bench
       ``spe``); the model's offset against run A's in the loop bench's log.
     - closed on a3b7a45: run A settled at tt and ff after 2 µs (moved +0.16 / +0.01 ps), at ss after 4 µs
       (−0.16 ps); the model's offset +6.48 / +4.76 / +14.92 ps against run A's +10.57 / +18.01 / +18.25 ps: 4.1
       and 3.3 ps apart at tt and ff, 13.3 ps at ss, where run A's error rose by 18 ps between 1.26 and 1.6 µs at
       a steady control voltage (cause open; the bench's log says so)
   * - R31
     - At fs (1.71 V, 90 °C) UP stood 4.50 % above DN; spe read 78.1 / 16.1 / 38.5 ps at out 0.45 / 0.85 /
       1.25 V.
     - medium
     - Cause: not the DN side's headroom but the off UP drain switch, an lvt pfet whose threshold the kit puts near
       0 V there (16.5 µA of leak). The UP drain switches standard pfets at l 0.15.
     - Row pump_mismatch_skew (``signoff/cp.toml``); bench ``spe`` at sf and fs in ``make crossings``
       (``tests/cases/crossings_drawn.toml``).
     - closed for the mismatch: 0.043 / 0.406 % at sf −40 / 90 °C, 0.142 / 0.535 % at fs (``signoff run
       signoff/cp.toml`` on d3a9f01). spe at fs 90 °C −54.37 / −11.82 / −31.17 ps, at sf −40 °C +7.83 / +6.87 /
       +8.91 ps (d3a9f01, 40 ps input edges, code 8, a scratch configuration; ``make crossings`` with the loop's
       edges not run yet): the dummy-node buffer's lvt output pfet leaves nd 45 mV above out at 0.45 V; no row
       judges fs's static phase
   * - T1
     - Code 15 at ss: UP/DN 2.33 % in 60 samples.
     - medium
     - XSUOP's drop at out 1.25 V; not fixed: four attempts broke static_phase at ss (design notes).
     - Rows cp_top_code_mc, cp_low_code_mc.
     - open: 2.326 %, code 0 2.325 % (bench cp_ends on 8b0acb4)
   * - V1
     - Bands 12–15 at ss do not hold an oscillation.
     - low
     - Not fixed: a switched third pair held them but moved the lock points; lock_corners missed at ss (design notes).
     - Row vco_bands_hold (bench vco_hold).
     - open: 7 of 32 points (``signoff sim``, schematic)
   * - C1
     - No bench started the bias and the oscillator; the search trusted a fixed 3 µs start wait.
     - medium
     - A start-up bench of the bias, oscillator and dividers after a supply ramp and pd release, at every corner
       at −40 and 90 °C; the logic's start wait exceeds its worst with margin.
     - Rows bias_startup, bias_startup_slow, osc_startup.
     - closed on the schematic: bias_startup worst 1.755 µs (ss 90 °C; 0.848–1.755 µs over the six),
       bias_startup_slow worst 1.742 µs (ss 90 °C; 0.843–1.742 µs), osc_startup worst 1.565 µs (ss 90 °C;
       0.769–1.565 µs), at tt, ss and ff at −40 and 90 °C, all under the logic's 3.0 µs start wait (1.25 µs to
       spare at the worst)
   * - C2
     - model_error_pct divided by the step is diluted by the settled tail, so an absurd model passes.
     - high
     - The rms difference of the two phase-error responses over a window that covers the rise and the first
       overshoot (at least 300 ns), divided by the rms of the transistor response over the same window.
     - Row model_agreement (bench ``loop``).
     - closed: model_agreement 16.53 / 13.18 / 8.17 % at tt / ss / ff over 40 reference cycles (312 ns) of run B
       (the rise and the first overshoot)
