# NORVA design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are from the blocks' schematics
(hand-written SPICE with junction areas and estimated wire loads) in ngspice 45 on the SKY130 kit; the run that
made each is named. Corners: tt 1.80 V 27 °C; ss 1.71 V 90 °C (res and cap high); ff 1.89 V −40 °C (res and cap
low).

## The loop, closed on stand-ins first and then on transistors

The loop was first closed on behavioural stand-ins (model/behavioural.spice: an XSPICE phase detector and
dividers, a current-source pump, a quadrature-integrator oscillator) around the real filter, then the
transistors went in one block at a time, each step a run of `benches/loop.py --behavioural ...` at tt, 250 ps
phase error at the start:

| Step | Transistor blocks (the rest on stand-ins) | Run | Lock error, last 10 cycles | Settled (< 25 ps) after |
|---|---|---|---|---|
| 1 | lf | `--behavioural bias,pfd,cp,vco,coil,div2,div16,obuf`, 1.2 µs | 1.7 ps | 504 ns |
| 2 | lf, bias, div2, div16 | `--behavioural pfd,cp,vco,coil,obuf`, 1.2 µs | 3.5 ps | 512 ns |
| 3 | + pfd | `--behavioural cp,vco,coil,obuf`, 1.0 µs | 5.9 ps | 456 ns |
| 4 | + cp | `--mode split`, run A (oscillator and dividers on one stand-in at the feedback rate), 1.0 µs | 2.0 ps | 232 ns |
| 5 | all nine | `make sim` (no stand-in), 1.0 µs | 2.8 ps | 120 ns |

Step 4 first failed (a false lock with the first pump, see norva_cp below) and passed once the pump was mended;
step 5 is the main job, whose lock transient is doc/plots/lock_transient_tt.png (schematic).

- What failed: the first all-stand-in deck crashed ngspice (exit −11, no message). Cause: the stand-in bias's
  current sources ran into nodes that nothing else loaded once their users were stand-ins too (a singular
  matrix). Fix: each stand-in user carries a 10 kΩ resistor where its diode would be.
- What failed: `E` sources with an expression (`vol = ...`) are not accepted by ngspice. Fix: `B` sources.
- What failed: in the all-transistor loop the control voltage fell by about 19 mV in the first 12 ns, before
  the phase detector starts, so the loop started off its preset. Cause: as the tank's swing builds up, the
  varactors' nonlinear charge moves onto their wells, which sit on vctrl. Fix: the loop bench probes the open
  loop for 30 ns and raises the filter's preset by what was lost, until vctrl sits within 2 mV of the lock
  value when the phase detector starts.
- What failed: a build check at an operating point printed `Error: ... out of range for cosh` several times
  before converging. Cause: the kit's varactor model takes log(cosh()) of the gate-to-well voltage, which
  overflows when Newton's iterations throw the tank nodes far out; which operating point the iteration passes
  through depends on every code. Fix: the tank nodes and the filter get initial conditions (.ic) in every deck
  that starts the oscillator, as the loop bench does; the build check does the same.

## Cost of the transistor loop (issue 2, item 4)

- The transistor loop at tt with all nine blocks, 1.0 µs after the phase detector starts, in CI's (stock)
  ngspice: 26.2 minutes of ngspice for the closed run, 30.6 minutes for the whole bench with its oscillator
  preset and phase probe (run `FARM_NGSPICE=0 python3 benches/loop.py --corner tt --settle 1.0e-6`, made on the
  first pump, with other runs sharing the machine's eight cores). The session's faster ngspice build ran the
  same bench on the final pump in 11.9 minutes (625 s of ngspice for the closed run), again with the cores shared.
- The session's ngspice ran the behavioural loop 3.5 times faster than the stock build (0.30 against 1.05
  minutes for 0.3 µs); every time marked stock above is what CI sees.
- Because a corner would take over 30 minutes, `signoff run` uses the specification's two-run substitute (mode
  split of `benches/loop.py`): run A, the settling run with the oscillator and dividers on one stand-in at the
  feedback rate (model/behavioural_fb.spice) fitted to that corner's oscillator measurement, which needs no
  4 GHz time steps (about 1 minute of the session's ngspice for 1 µs); run B, 24 reference cycles on all nine
  blocks' transistors from near lock, counted over its last ten. The bench's log names each figure's run. The
  full transistor loop is the main job (`make sim`).
- With the two-run substitute, the whole CI (`bash .ci/run` on a clean clone, stock ngspice, 8 cores) took
  17 minutes, of which `signoff run` took 1044 s; the loop bench took about 15 minutes a corner, the three
  corners side by side.
- What failed: the loop bench stopped at ff in CI's first whole run: an oscillator preset deck printed `Error:
  5.99783e+205, 2 out of range for ^` and then converged. Cause: ngspice's gmin stepping threw the output
  buffer's nodes far outside the rails, where the kit's xhigh-poly resistor model overflows. Fix: the loop
  bench's operating points use source stepping (`.option gminsteps=0`), which ramps the supplies instead; the
  same deck then converges with no message and the same frequency.
- What failed: run B first started 20 ps from lock with the filter preset corrected at 12 ns, and counted
  32.0107 at tt and 31.994 at ff. Cause: the control voltage went on drifting after 12 ns while the tank
  settled, so the oscillator ran 1.3 MHz fast when the comparisons began. Fix: the open-loop probes correct the
  preset until the divider's period over the first compared edges is 8 ns within 0.5 ps.
- What failed: with a 10 ps starting error, run B read a correction of the wrong sign at ff. Cause: the pump's
  static offset at ff (+26 ps) is larger than the error, so the loop rightly pulled toward its offset, and the
  open-loop drift of vctrl (+18 mV) was read as the pump's move. Fix: a 50 ps starting error, and the sign is
  read from the control voltage's move less the open-loop probe's drift over the same three cycles.

## norva_bias

- The i_vco output sat in triode (97.1 µA for 100). Cause: pfet_01v8's threshold is about 1.0 V at these
  lengths, so a pfet diode at 100 µA sits near vdd − 1.25 V, not vdd − 0.7 V as first assumed. Fix: the
  oscillator's diode is an lvt pfet (vdd − 0.67 V); the bias output stays saturated down to 0.2 V.
- Core current moved 20 %/V with vdd at l = 2. Cause: channel-length modulation of the devices whose drains
  follow vdd, doubled by the beta multiplier's loop. Fix: l = 4 on every core and output device (13 %/V).
- The start-up kick overshot every output fourfold (i_div 192 µA). Cause: the kick transistor (w/l 1/1) sank
  160 µA. Fix: w/l 0.42/4 (13 µA); settling unchanged within 0.2 µs.
- The start-up bench never read as settled. Cause: trapezoidal ringing: the currents through the 0 V sense
  sources alternated by 6 % from step to step while every node voltage was steady. Fix: `.option xmu=0.45` in
  the start-up bench.
- Settling took 2.0 µs at ss 90 °C with a 10 µA core. Cause: the core charges about 25 pF of mirror gates.
  Fix: a 20 µA core (1.75 µs) for 36 µW more.

## norva_pfd

- Overlap pulse 321 ps at tt. Cause: the flip-flop outputs were loaded by the AND, the output inverter and the
  transmission gate; eight gates in the reset loop. Fix: the reset loop has its own split inverter, and the
  slave resets directly from rstb.
- The master never armed (m stuck near 0.77 V). Cause: two series 1 µm pfets against a 0.5 µm-long keeper.
  Fix: keeper length 1.5 µm.
- up/upb skew 14–18 ps, then 6–12 ps over the corners. Cause: a transmission gate against an inverter
  compares a pfet edge with an nfet edge, whose ratio moves over the corners. Fix: split at the light node,
  predrivers, and a weak cross-coupled pair across the predriver outputs: 1.8–3.9 ps.
- Edges up to 76 ps at ss. Cause: 2/4 µm output inverters. Fix: 5/11 µm outputs with 1.6/4 µm predrivers.
- Large constant offsets (1–5 ns) read with the wrong sign at ss and ff. Cause: with a fixed offset both
  pairings of edges are steady states, and the start came from the operating point. Fix: en is low at the
  start of every deck, as the logic enables the detector only after reset.
- Detector gain 1.18 near zero error (1.0 for large errors). Cause: the AND loaded qb differently in its two
  states, so the later edge was up to 10 ps slower. Fix: a NAND on the buffered q nodes: gain 1.13 (the model
  must use the measured small-signal gain; not removed).

## norva_cp

- The p booster railed (gpx 0.07 V, UP 26 µA off DN). Cause: folding sources of pfet_01v8 at l = 0.5 (|Vth|
  about 0.9 V) could not reach the common-mode level. Fix: resistive folding (below).
- The DN servo did not hold rn at vrn (67 mV off). Cause: its lvt pfet pair sat in triode. Fix: a pfet_01v8
  pair (higher |Vth|), so its sources sit near 1.2 V.
- The UP FVF railed (pg at 0 V, UP 700 µA). Cause: XM11P of pfet_01v8 needed Vsg 1.0 V, above the supply.
  Fix: XM11P lvt, and XM10P m = 16 so it stays in triode.
- DC sweeps needed gmin stepping at every point and two points came back with gp = 47 V. Cause: the full
  pump's operating point does not converge by plain Newton; gmin stepping can end in a false solution with a
  booster's wells far outside the rails. Fix in the bench: source stepping, more iterations, every operating
  point checked and solved again if false, and what stays false counted in cp_bad_points. Open: the block
  itself should converge without help.
- The bulk-loop gain L was 0.01 at k = 0.21. Cause: the common-gate pfets' sources sat on current sources, so
  their bulk drive was degenerated by 1 + gm·ro, and the dividers and the common-mode resistors set the output
  node. Fix: common-gate pfets on 10–15 kΩ source resistors, dividers 2.4 MΩ, common-mode sense 3 MΩ each:
  L = 0.55 (n booster) and 0.33 (p booster) at k = 0.129, margin 0.45 at tt.
- At ss the p booster lost gain (UP 31–93 µA high). Cause: its output common mode sat far above gp, putting
  XBP6 in triode. Fix: common-mode sinks w/l 2/4, XBP5/6 w = 10. Remaining: the common mode and gp move apart
  over the corners (a constant 1.3 % UP–DN offset at ff); a common-mode feedback referred to a replica of the
  cascode gate is the proper fix (pending).
- The first loop-gain method (impedance at one tap with the other forced) disagreed between the two taps of
  one booster (0.009 against 0.64). Cause: forcing a tap changes the output's loading, and the tap also reaches
  the output through the common-mode resistors. Fix: a poly strap between each tap and its well; an ac current
  from tap to well is a series voltage injection, and L = v(tap)/v(well). Both taps agree to 0.01.

- False operating points (tpa 1404 V, gp 17 V) from ngspice's default gmin stepping. Cause: the dividers and
  common-mode sense resistors were res_xhigh_po, whose kit model falls with the voltage across it and turns
  negative above about 7 V per µm of length; with a negative resistor KCL holds with the wells at hundreds of
  volts. Fix: all eight in res_high_po_0p35 (linear) at the same resistances; no false point since at tt, ss, ff
  or in 16 mismatch samples.
- Every DC point still needs gmin stepping (about 1200 Newton iterations a point). Causes: the nested loops of
  each FVF mirror and its servo, and the bias block's vdd/9 divider, also res_xhigh_po. Bench fix: .dc sweeps in
  50 mV steps (each point starts from the last), 28.9 s at tt in CI's ngspice. Open in the circuit.
- Random UP/DN mismatch 1–11.5 % in 8 samples at ss (limit 2 % in 20). Cause: the UP/DN ratio rests on small
  replica devices (12.5 µm²) and amplifier input pairs (5 µm²). Fix pending: about 60× that area by Pelgrom,
  with the servo compensation redone for the larger gate load.
- In the loop, the transistor pump settled with a false phase offset of −1.1 to −1.3 ns (count 31.994 with the
  oscillator on its stand-in, 32.025 on transistors; runs `--behavioural vco,coil,obuf` and the full loop).
  Cause: the dummy node's buffer (two 5-transistor OTAs, 10 µA tails) can carry only ±10 µA, but while only DN
  (or only UP) is on the whole Icp flows through nd: nd ran to 1.75 V, the UP source collapsed, and its stored
  charge landed on out at the next edge. With up 180 ps and dn 1.3 ns in each 8 ns period the net charge was
  −129 fC, where about −465 fC was due. Fix: a class-AB buffer (complementary input pairs folded into cascoded
  summing branches, a floating class-AB control, a push-pull lvt output pair of 180/108 µm, Miller caps and a
  2 pF hold cap on nd, about 130 µA quiescent): −480 fC, nd within 0.88–1.01 V during the pulses. Still open in
  the buffer: 0.1–0.3 V of error in the first 1–2 ns of a ±900 µA step (slew of its first stage), 23–30 mV of
  offset at 0.45 V, and an operating point that needs gmin stepping.
- With the class-AB buffer in, the loop settled with a static phase offset of about −24 ps at tt (run A of the
  two-run substitute, 2 µs) and a ±15 ps pattern every 7 reference cycles; the pump alone, with its inputs
  held off, oscillated at 20 MHz (vb1n, vb1p and nd 0.27 V peak to peak, gnx 0.83 V without the caps below).
  Cause: the servo amplifiers' dominant pole (0.8 pF on vb1n, vb1p) sat too near the pole of ng and pg, which
  carry about 3 pF of leg gates fed by 5 µA followers, so the servo and FVF loops together oscillated; the
  oscillation, rectified by the boosters' slew limit (10 µA into the 200 µm cascodes' gates), walked sn away
  by 155 mV over 800 ns. Fix: 10.8 pF on vb1n and vb1p (6 × 30 × 30 µm), and 1.8 pF on each booster output
  (gn, gnx, gp, gpx) against the steering's kicks through the cascodes' Cgd. The pump then holds every node
  within 0.3 mV over 800 ns of pulses, and the static phase error of the phase detector, pump and filter is
  8.6 ps at tt and 3.5 ps at ss (bench `spe`).
- Open: the phase detector and pump need fb 26 ps late for zero net charge at ff (bench `spe` at ff; 8.6 ps
  at tt, 3.5 ps at ss, where the row is judged). With the ff corner's low resistors and capacitors the loop
  still settles within the 25 ps row (15.0 ps, `signoff sim signoff/norva.toml loop --corner ff`); with
  typical passives it settled at 29 ps. Why the pump gives net DN charge with equal pulses at ff is not found
  yet.
- What failed: the planted fault of design review R3 (the n booster's divider resistors swapped, k → 1 − k)
  passed the pump bench: its two loop breaks read L = −5.7 and 0.22, and the margin came from the p booster
  (0.66). Cause: with k near 0.85 the booster leaves the operating point the measure assumes, and the bench
  took the largest L without checking that the two breaks of one loop agree, as its own comment said they
  must. Fix: fb_margin = −1 where the two breaks of a booster differ by more than 0.1 (they agree within 0.021
  at every corner and in all 60 samples); the fault is now caught by cp_margin.
- The p booster's margin is only 0.155 at ss, and its loop gain does not move steadily with k. Cause: the taps'
  DC level sets the wells' bias, which moves the booster's output common mode. Fix pending: a common-mode
  feedback referred to a replica of the cascode gate.

## norva_vco

- The tail was starved (0.44 mA), the pfet tail deep in triode. Cause: pfet_01v8 needed Vsg 1.57 V for
  100 µA in a 4/0.5 diode. Fix: lvt devices for the diode, the tail and both pairs.
- Varactor Q of 2–6 at 4 GHz with the model's default geometry. Cause: the model's gate and well series
  resistance grows with w/l and l. Fix: hvt, w 1 l 0.18 (Q 22–31), many units in parallel.
- Too little tuning (Kvco about 50 MHz/V) and a slice biased out of the window. Cause: too few units, and the
  tank's common mode in oscillation is 0.72–0.76 V, not 0.9 V. Fix: larger slices, taps moved so the three
  slices centre near vctrl 0.5, 0.85 and 1.2 V.
- Kvco fell from 160 to 93 MHz/V at the top of the window. Cause: with 1.2 V differential swing each slice's
  effective C–V is spread over ±0.6 V, so the middle of the window collects the tails of all three slices.
  Fix: outer slices larger and pushed outward: Kvco 126–151 MHz/V over 0.45–1.25 V in the 4 GHz band.
- Frequency drift −114 MHz from −40 to 90 °C in one band. Cause: the cross-coupled pair's capacitance rises
  with temperature, and the bias's i_vco rises about 40 % over the range, which raises the swing and lowers the
  frequency. Fix, partial: pair cut to 80/32 µm: −73 MHz with the real bias. Not met: about 0.5 V of control
  at 141 MHz/V, more than the band span budget of design review R6 allows; a temperature-compensating varactor
  slice or a flatter i_vco is needed (pending).
- Power at ff 90 °C is 7.28 mW against the plan's 7.2 mW for the block (the specification's 36 mW limit is on
  the whole loop at tt). Pending with the drift fix.

## norva_div2

- The latch tails were starved and nothing divided. Cause: sized for a 0.5 V threshold; the 1.8 V nfet needs
  about 0.9 V of Vgs at this current density. Fix: inputs AC-coupled and biased at 0.64·vdd, wider tails at
  half the current with higher-valued loads (same swing).
- Duty 52.6 % at ss. Cause: the first converter inverter was too slow, so the next inverter's threshold set
  the crossing. Fix: first inverter doubled: 49.3–50.2 % over the corners.
- The output frequency read 1.9990 GHz at ss. Cause: the converter's self-bias (100 kΩ × 40 fF) was still
  settling in the measurement window. Fix: 50 kΩ and later edges.

## norva_div16

- A diagnostic deck at ss stopped with "no such variable". Cause: a failed `meas` in a new plot leaves no
  vector. Fix: every measure is preset and checked before use; the 2.6 GHz measures have their own names and
  are the bench's may_fail.
- A 1.33× larger first stage did not raise the ss limit (3.8–3.9 GHz). Cause: a TSPC stage loads itself.
  Fix: the smaller first stage kept (8 fF of clock input).
- Risk, not a failure: at ss the chain divides up to 3.9 GHz on the schematic, 1.5× the 2.6 GHz check; an
  extracted layout may run at 0.45–0.8 of that. Recheck once drawn.

## norva_obuf

- No CML swing with the input pair on the tank's DC level. Cause: the nfet pair needs about 0.95 V of Vgs,
  leaving its tail 0.05 V. Fix: AC coupling and a 0.7·vdd gate bias.
- The outputs stuck low although the CML stage swung 0.6 V. Cause: the first inverter saw only ±0.3 V around
  its threshold and could not drive its load in a half period. Fix: CML swing 0.88 V, first inverter 2/4 µm
  with fanout 1, then 3/6 and 6/12 µm.
- A replica-biased converter missed the duty window (43.3 % at ss). Cause: duty follows the threshold against
  the waveform's mean and the chain's rise/fall asymmetry; a replica tracks only the threshold. Fix: a duty loop
  per phase (RC average of the output, a weak-inversion OTA integrating its difference from vdd/2).
- The duty loop rang as a 50 MHz limit cycle at ss, 4.35 GHz. Cause: the loop's crossover moved toward the
  pole of its bias resistor with the coupling capacitor. Fix: OTA tail halved, 1 pF integrator, 10 kΩ bias
  resistor: settles in about 40 ns without ringing.
- Input capacitance 15.3 fF a side, over the 15 fF target. Cause: the pair's Miller capacitance behind a
  128 fF coupling capacitor. Fix: 60 fF: 13.6 fF small-signal, 12.3 fF large-signal.
