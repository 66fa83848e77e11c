# NORVA design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are from the blocks' schematics
(hand-written SPICE with junction areas and estimated wire loads) in ngspice 45 on the SKY130 kit; the run that
made each is named. Corners: tt 1.80 V 27 °C; ss 1.71 V 90 °C (res and cap high); ff 1.89 V −40 °C (res and cap
low).

## The loop, closed on stand-ins first and then on transistors

The first loop was first closed on behavioural stand-ins (model/behavioural.spice, since removed: an XSPICE phase
detector and dividers, a current-source pump, a quadrature-integrator oscillator) around the real filter, then the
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
step 5 was the first loop's main job (now `make loop-full C=tt`).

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

## Cost of the transistor loop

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
  full transistor loop was then the main job; it is now `make loop-full C=...`, and run A's stand-in is the
  model's oscillator (see the model's section below).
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

Second round (design review R13, R20; oscillator's temperature compensation):
- `mult=N m=N` on every device of N copies; estimated wire loads (20 fF each output line, 10 fF on pd). No change
  of function. Start-up after the change (`signoff sim signoff/norva.toml startup --corner ss`): 1.41 / 1.75 µs at
  −40 / 90 °C (limit 3 µs).
- Found at the crossing ss, 1.71 V, −40 °C (`make crossings`): the core's outputs move 2.1× over temperature at ss
  (i_buf 34.8 µA at −40 °C, 73.3 µA at 90 °C), since the beta multiplier's current goes as 1/(µ·R²). The CML
  blocks' swings follow it; see norva_obuf.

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

Second round (design review R20):
- What failed: with estimated wire loads added (3 fF on rst and rstb, which cross the block to both flip-flops;
  1.5 fF on qu and qd, to the central NAND; 2 fF on ref, fb, en; 5 fF on each output), the overlap pulse grew from
  177.5 to 216.3 ps at tt and about 272 ps at ss (row pfd_pulse: 250). Cause: the reset loop's own gates are the
  reset delay, and its nodes are small (a 3 fF wire is a third of rst's load). A wider rstb inverter made it worse
  (+8 ps): its gates load rst. Fix: q inverters 1.4/1.7 µm, rst pull-up 3.5 µm, rstb pull-down nfet 3 µm: 171.2 ps
  at tt, 223.8 at ss, 131.5 at ff, the window's geometric centre for this ss/ff ratio (bench `pfd` at each corner).

## norva_pfd drawn (layout/norva_pfd.tcl)

The detector is drawn by one Magic script on the kit's device generators, one finger a device with no guard ring and
a tap strip under each row (76 devices, 41 × 73 µm with the first round's sizes, 41 × 76 µm with the second's), the
UP flip-flop on the left and the DN flip-flop on the right as mirror images about the axis, and checked by `signoff
run signoff/pfd.toml` (drc: no violation in the KLayout deck or Magic's full rules; lvs: 76 devices and 9 ports
match; pex, capacitance only) with the row pfd_static_offset. Its schematic lost its estimated wire loads (LVS
refuses ideal capacitors): the extraction carries the wiring. One finger a device, so the extraction needs no merge.
Figures: bench `pfd` (`signoff sim signoff/pfd.toml pfd`, the extraction unless marked schematic), runs under
build/x, on a machine shared with other runs; doc/plots/norva_pfd_layout.png is drawn from `make layout`'s GDS of
the script committed with this note (doc/plots/pfd_layout_png.py, since one script with the pump's: doc/plots/layout_png.py norva_pfd).
- What failed: the first drawing (each finger in its own guard ring, 88 × 82 µm) put 13–35 fF of wiring on each
  signal net (rst 34.6, qbu 28.7, xu2 25.9, qu 15.5 fF), and the overlap pulse read 508.3 / 647.8 / 403.8 ps at tt /
  ss / ff (row pfd_pulse: 120–250), up/upb skew up to 48.7 ps at ss (run pfd_ext1). Cause: each row's sources and
  drains rose to tracks of their own and its gates and bulks fell to tracks of their own, so a net of a CMOS gate
  sat on up to four track levels joined by metal4 trunks, with metal2 columns through every level. Fix, in part: two
  rows share the channel between them, a unit may be turned upside down so that a gate's drains and its loads' gates
  meet in one channel, and the reset loop's devices (XMU2/XMU3, XMU10, the AND) sit beside the axis: pulse 368.9 /
  482.3 / 283.4 ps (run pfd_ext3, 88 × 69 µm). Then no guard ring on each finger, one tap strip a row and one nwell
  a pfet row (the rows' width halved): rst 15.3, rstb 14.5, qu 13.7, n 12.2, qbu 11.4, ou 24.7, xu2 22.8, yu2 19.2,
  up 16.3, upb 17.8 fF at tt (431.6 fF of wiring in all); pulse 334.6 / 436.3 / 258.2 ps, skew 3.5 / 6.6 / 6.5 ps,
  supply 214 / 204 / 226 µA at tt / ss / ff (run pfd_ext7, with the bench's en released earlier, below; runs
  pfd_ext4 and pfd_ext6 before that). Leaning each row's cells towards its stack's middle channel, tap strips
  outwards, did not help (pulse 335.3 / 434.5 / 258.0 ps, skew up to 11.2 ps; run pfd_ext5; not kept), nor did the
  output pfets of 4 and 11 µm drawn as two fingers each (the output rows 6 µm lower, every net lighter, but xu 8.4
  fF against yu 10.2: skew 11.4 / 16.3 / 5.5 ps, pulse 326.2 / 424.4 / 255.1 ps; run pfd_ext8; not kept: the up and
  upb branches' balance sets the skew more than their load). Not enough: the estimates had 1.5–3 fF on the reset
  loop's nets, and the generators' single fingers with metal2 columns to metal3 channels give 11–15 fF, most of it
  in the columns (qbu: 8 columns, 52 µm of metal2; n: 6 columns, 40 µm). The reset loop needs a compact drawing
  (shared diffusion, gates joined in poly, local interconnect) near the estimates, or sizes for the drawn wiring
  (second round, below).
- What failed: with shared channels a metal2 column rising from the lower row met one falling from the upper row
  (Magic met2.2 and KLayout m2.2 at ±15.5 µm; LVS shorted vdd with vss, upb and dnb). Cause: the two columns' tracks
  were in the wrong order. Fix: in a shared channel the track of a column from below takes a lower slot than the
  track of any other net's column from above within 0.5 µm of it (the script stops on a cycle). Two columns of one
  net within 0.5 µm (met2.2, via2.2 without the guard rings) are joined on metal2 under one via2.
- What failed: the aligned copy's |width of up − width of dn| read 3.3–4.1 ps after the shared channels (0.03–0.04
  ps before; run pfd_ext2). Cause: the nets of both halves (rst, rstb, en) had one trunk each beside the axis, on
  the DN side, which made od 0.5 fF heavier than ou. Fix: such a net has one trunk on the axis or two at ±k: 0.088 /
  0.055 / 0.186 ps at tt / ss / ff on the first round's drawing (run pfd_ext7) (row pfd_static_offset: 15). What
  stays apart: the AND's stack nodes na1 and na2 cross the axis on two slots, and the gate with en and the reset
  inverter on the axis are not mirrored.
- What failed: on the schematic with no wire loads the overlap pulse at ff reads 110.57 ps (row pfd_pulse: min 120;
  145.97 / 192.68 at tt / ss; 129.08 ps at ff with the estimates; run pfd_nowire). Cause: the estimates' 2–5 fF were
  part of the reset delay. Fixed in the second round (below): 160.06 / 201.58 / 124.78 ps on the schematic.
  pfd_skew_up and pfd_skew_dn stayed met there (0.23 / 1.38 / 3.64 ps).
- What failed: on the extraction the copies with ref or fb 200 ps ahead read up_width 309 ps at tt, shorter than
  the overlap pulse (run pfd_ext6). Cause: the bench released en at 0.55 ns, 0.45 ns before the first ref edge, and
  on the extraction the leading side's master had not armed by then; that copy started with the lagging output set
  and read every later cycle a whole period off. Fix: en released at 0.15 ns (0.85 ns to arm): up_width 524.5 ps at
  tt (run pfd_ext7). The schematic's figures are unchanged to the last digit (runs pfd_nowire, pfd_after).
- Open after the first round: on the extraction the skew rows (5 ps) were missed at ss and ff (6.56, 6.54 ps).

Second round: sizes for the drawn wiring. The rows pfd_pulse, pfd_skew_up and pfd_skew_dn must hold on the bare
schematic (signoff/norva.toml simulates it) and on the extraction (which goes into signoff/norva.toml later), at tt,
ss and ff. Each size below changes the drawing too (the script reads its sizes from the schematic). Runs
build/x/s_kN (schematic) and e_kN (extraction, a scratch configuration with the detector's layout key, not
committed), bench `pfd` at tt, ss, ff; stage times from the aligned copy's nodes in the same decks.
- What failed: the loop's devices about 2.5 times wider (run k1: slave stack 5 µm, its pull-up 8, q inverter
  3.5/4.5, NAND 3/2.5, rst gate 8/2.5, rstb inverter 7/9, master reset 2) with the old output stages: on the
  extraction no output of the aligned copy crossed half the supply, and the schematic read 74.4 / 106.9 ps at tt /
  ss and no pulse at ff, skew 13.5–14.0 ps. Cause: the 1/2 µm o inverter drives 25 fF of drawn wire (o rose 130 ps
  after qb fell), and its slow edges and the predrivers' swallowed the shorter pulse. Fix: the output stages doubled
  (o inverter 2.5/5 µm, gate 2.5/5, upb inverter 1.6/6.8, predrivers 3.2/8, pair 1.4/2.4; run k2): extraction 218.2
  / 278.1 / 163.9 ps, schematic 125.7 / 161.9 / 93.3 (min 120 missed at ff), skew up to 7.96 ps at ff on the
  extraction. The old loop sizes with the new output stages (run k3): schematic 176.9 / 224.3 / 144.5, extraction
  392.5 / 494.6 / 321.0 ps: a faster output path lengthens the pulse (it no longer eats 40–55 ps of it).
- What failed: delay added as gate load (run k5: the rstb inverter's pfet 20 µm on rst) cost as much on the
  extraction as a weaker driver: +19 ps on the schematic at tt, +41 ps on the extraction. Cause: the wider cell
  makes the core row taller, and every column in it longer. Not kept.
- What failed: skew on the extraction 4.6–7.9 ps at ff (runs k2, k6, k7). Cause: the transmission gate compares a
  pfet and an nfet edge against the inverter's one, and at ff (−40 °C) the inverter's nfet edge leads and its pfet
  edge lags: upb fell up to 4.6 ps before up rose while it rose 2.8 ps after up fell; the drawn wire widens that
  spread. Fix: the cross-coupled pair 4/7 µm (run k8: ff 3.9 ps, but now upb 3.7 ps ahead at ss), then the upb
  inverter 1.45/6.2 µm to centre it: 2.75 / 3.12 / 3.34 ps on the extraction, 1.37 / 1.44 / 2.01 ps on the schematic
  (run k9).
- What failed, and is not fixed: the pulse on the extraction. Kept sizes (loop about 1.5 times the first round's:
  slave stack 3 µm, pull-up 4.5, q inverter 2.2/2.7, NAND 1.8/1.6, rst gate 3.6/1.6, rstb inverter 4.5/6, master
  reset 1.4; rst's pull-up 3.6 µm sets the schematic's pulse at ff above 120 ps; runs k6, k7, k9): schematic 160.06
  / 201.58 / 124.78 ps, extraction 313.86 / 392.28 / 247.20 ps at tt / ss / ff (max 250 missed at tt and ss). Cause:
  each stage of the reset loop on the extraction takes 1.7–2.1 times its schematic time (at tt, run k6: qb falls
  34.9 → 64.7 ps after ref, q rises 41.5 → 82.6, n falls 32.9 → 68.9, rst rises 40.0 → 68.3, rstb falls 20.8 → 41.5,
  qb rises 32.8 → 60.6; with the first round's sizes 1.9–2.5 times), while the pulse's own spread ss / ff is 1.6 on
  either netlist (201.58 / 124.78, 392.28 / 247.20). The row's window is 250 / 120 = 2.08 wide, so the extraction
  can be at most about 1.3 times the schematic at one corner; wider devices bring it from 2.3 to 1.95 times and no
  further, since the generators' single fingers make the rows taller with them and their metal2 columns longer
  (431.6 → 470.1 fF of wiring; rst 17.0, rstb 16.4, q 15.2, n 13.3, qb 12.6, m 10.9 fF). Still needed: a drawing of
  the reset loop with about a third of that wire on its six nets (shared diffusion, gates joined in poly, local
  interconnect, cells abutted on the axis). Pending: pfd_extracted (signoff/pending).
- The cost of the kept sizes: supply 191.1 / 183.5 / 201.2 µA on the schematic (119.5 / 114.8 / 124.9 before) and
  304.9 / 290.6 / 324.0 µA on the extraction (214.0 / 203.7 / 225.8 before) at tt / ss / ff; drawn block 41 × 76 µm
  (area 3137 µm², `signoff run signoff/pfd.toml`); pfd_static_offset 0.047 / 0.067 / 0.171 ps (run pfd_run_r2).

Bench `pfd` at ss, the drawn detector's extraction beside its schematic (no wire loads), first round (runs
pfd_ss_ext, pfd_ss_sch) and second round (runs pfd_ext_r2, pfd_sch_r2; `signoff sim signoff/norva.toml pfd` and the
scratch configuration with the layout key):

| Figure | Extraction, first | Schematic, first | Extraction, second | Schematic, second |
|---|---|---|---|---|
| reset_pulse_ps (row pfd_pulse, 120–250) | 436.3 | 192.68 | 392.28 | 201.58 |
| up_width_ps, dn_width_ps (200 ps ahead) | 621.3, 622.3 | 402.2, 402.2 | 574.8, 575.0 | 403.7, 403.7 |
| skew_up_ps, skew_dn_ps (rows pfd_skew_up, dn: 5) | 6.56, 6.28 | 1.375, 1.375 | 3.12, 3.04 | 1.439, 1.439 |
| updn_width_diff_ps (row pfd_static_offset, max 15) | 0.055 | 0 | 0.067 | 0 |
| supply_ua | 203.7 | 114.8 | 290.6 | 183.5 |

The static phase error (bench `spe` at ss, out 0.45 / 0.85 / 1.25 V, row static_phase: 15 ps) with the detector's
schematic before and after its wire loads went, and on scratch configurations (signoff/norva.toml with layout keys
added, outside the project) with the drawn detector's extraction, then with both drawn blocks' (the pump merged by
`make pex`): 4.40 / 2.14 / 5.19, 3.93 / 2.42 / 4.50, 4.45 / 1.13 / 7.53 and 6.08 / 10.67 / 6.75 ps (runs spe_before,
spe_after, spe_pfdext, spe_bothext). With the second round's sizes: 3.49 / 2.39 / 4.49 ps on the schematic (run
spe_r2; pd_gain 1.283 there against 1.463 with the first round's bare schematic and 1.329 with its estimates), 3.59
/ 0.98 / 7.31 ps with the detector's extraction (run spe_pfdext_r2) and 6.67 / 14.92 / 5.93 ps with both (run
spe_bothext_r2): at out 0.85 V 4.25 ps worse than the first round's 10.67 and 0.08 ps inside the row's 15. Not from
the output pair or the upb inverter (the sizes of runs k7 and k8 read 7.15 / 14.59 / 6.48 and 6.86 / 14.23 / 5.98
ps; runs spe_both_k7, spe_both_k8); the first round's loop with the second round's output stages reads 8.34 / 19.80
/ 9.65 ps (run spe_both_k3, sizes of run k3), so the doubled output stages raise it and the faster loop takes part
of that back; why the pump's extraction is that sensitive to the detector's output stages is not found yet (pending,
static_phase_extracted). The model bench at ss with the second round's sizes (run model_ss_r2; `signoff sim
signoff/norva.toml model --corner ss`) meets its rows: bw_min 1.558 MHz (min 1.5), bw_max 2.070, phase margin
63.55°, cold lock 13.63 µs; detector and pump gain 1.072 at trim code 4, overlap pulse 196.8 ps; the model bench was
not run at tt or ff.

Third round (design review R10: the detector drawn, so that static_phase runs on both extractions): the detector
drawn compactly. The script now draws every device itself in the manner of a standard cell: an nfet band and a pfet
band facing each other across a band of local-interconnect tracks, vertical gates (an nfet and a pfet gate of one
net in one column are one poly line), shared diffusion, a metal1 strap from each contacted node to its net's track,
sources on straps to the rails outside; a device may be several fingers (98 in the block). ref, fb and en leave
upwards from their tracks, up, upb, dn and dnb from their straps, on metal4. It went there in two steps: first the
core alone (the flip-flops, the AND, the gate with en and the reset inverter: every device on qb, q, n, rst, rstb
and m) above the generated output rows, then the output stages too. Runs under build/x: c1, s1 (the first core
drawing, extraction and schematic), e_kN, s_kN, e_oN, e_bN, s_bN (extraction through a scratch copy of
signoff/norva.toml with the detector's layout key, schematic through signoff/norva.toml before the key or a copy
without it), pfd_ext_r3, pfd_sch_r3, bench `pfd` at tt, ss and ff; g20_* (bench `pfd` with the copies' edges 20 ps
apart instead of 200, at ss: the detector's own width gain near zero error); p_* (node crossings of the aligned copy
at tt); spe_*, model_* at ss. - What failed: the first core drawing with the second round's sizes (XMU1 1.4 µm as
XMU2 and XMA8 3.6 µm as XMA7, so that each pair is one diffusion) read 200.64 / 255.74 / 156.31 ps on the extraction
(row pfd_pulse: max 250 missed at ss; skew 3.91-4.05 / 4.21-4.40 / 3.69-3.70 ps; run c1) and 161.23 / 203.11 /
125.66 ps on the schematic (run s1), with rst 6.93, rstb 5.36, q 4.18, n 4.19, qb 3.24, m 2.14 fF of drawn wire (a
third of the second round's or less). Cause: each stage still took 1.24-1.27 times its schematic time, and the
window leaves 250 / 120 = 2.08 between the extraction at ss and the schematic at ff, which read 2.04 apart; rst and
rstb, which switch together in opposite directions, lay on neighbouring track levels (1.36 fF between them). Fix:
the loop's devices 1.4 times wider, so that the same wire is a smaller share, and rst and rstb never on neighbouring
levels (0.95 fF): the schematic then read 112.20 ps at ff (run s_k2: 147.32 / 186.72 / 112.20; extraction 166.29 /
213.98 / 124.14, run e_k2), and the skew on the extraction 7.1-10.2 ps (qb's faster edges made the upb inverter's
nfet lead the gate). Fix: rst's pull-up XMA7 (and XMA8 with it) 3.4 µm and the upb inverter's nfet XMU19 1.2 µm (run
k3: extraction 188.78 / 236.93 / 148.51 ps, skew 4.13 / 4.58 / 2.67 ps; schematic 163.10 / 203.06 / 128.31 ps), then
the gate's nfet XMU17 3.2 µm, for upb rose up to 4.6 ps before up fell at ss (run k5: skew 3.74 / 3.88 / 2.99 ps).
Tried and not kept: the upb inverter's pfet XMU20 5.4 µm (run k4): skew 3.51 / 3.66 / 2.55 ps, but the pulse 9 ps
longer at ss (245.84 ps). - What failed in the drawing on the way (`signoff run signoff/pfd.toml`): XMA9 and XMA10
as one finger on each side of the axis with their stack node uncontacted were two series stacks with two nodes na3,
and netgen merges parallel devices, not parallel stacks (LVS: 38 nets against 37); fix: na3 contacted and joined on
a track. XMU16's two fingers were drawn 2 µm wide for 2.5 (LVS: W=4 against 5); cause: the script divided w=5 by 2
in integers; fix: widths divided as reals. ref shorted to un1 and fb to dn1 (LVS; Magic mcon.2 at the exit): a
stack's inner node, once its net was known, was drawn contacted with a strap, and un1's strap met ref's exit; fix: a
node keeps its uncontacted mark. The exits of ref, fb and en broke met3.6, via2.4a and via2.5 (metal3 pads 0.4 µm
square); fix: metal2 0.4 and metal3 0.5 µm square. o and od coupled 2.49 fF (1.46 in the second round) on the
generated output rows' innermost columns, 0.4 µm apart about the axis; fix: those rows' halves 0.6 µm from the axis
(1.35 fF). - What failed: the core drawing with the generated output rows (run k5's sizes; runs pfd_ext_r3,
pfd_sch_r3; SIGNOFF PASS on signoff/pfd.toml, 34 × 58 µm, 1990.3 µm², 298.2 fF of wiring, static offset 0.412 /
0.493 / 0.385 ps) met the detector's rows (extraction 186.35 / 233.08 / 146.96 ps, skew 3.53 / 3.65 / 2.51 ps;
schematic 161.62 / 200.78 / 127.49 ps) and bench `spe` at ss with the pump's extraction (5.95 / 10.13 / 9.18 ps; run
spe_both_r3), but with its layout key the model bench at ss missed bw_max: 2.853 MHz (max 2.5; run model_ss_r3:
detector and pump gain 1.517 at trim code 4, against 1.306 with the schematic at these sizes, run model_sch_k5, and
1.072 with the second round's). Cause: the output stages' drawn wire (x2 24, y2 20, o 14.5 fF): the detector alone
has a width gain near zero error of 1.28 on this extraction against 1.075-1.10 on the schematics (runs g20_e6_ss,
g20_s_ss, g20_v0), and 1.29 still with every coupling between the UP and DN nets moved to ground (run g20_mod), but
1.06 with the output nets' wire scaled by 0.2 (run g20_mod_out). The same wire slowed the outputs' rising path 20 ps
more than their falling path (runs p_s, p_e_r3: 60.2 ps against 40.6 on the schematic), which shortened the pulse
and hid that the loop's five stages (q rise, n fall, rst rise, rstb fall, qb rise) took 1.22 times their schematic
time (247.0 ps against 202.2). The rest of the gain's rise is the pump's answer to the detector's output edges
(spe's pd_gain on the schematic: 1.283 with the second round's sizes, 1.39 with the k5 loop and the second round's
XMU17 / XMU19, run spe_v1, 1.55 with the second round's loop and k5's XMU17 / XMU19, run spe_v2, 1.472 with k5's;
pending, static_phase_extracted). - Fix: the output stages drawn in the core too (the TG between the o inverter's
fingers, the TG's gates tied to the rails through tracks, the predrivers, the cross-coupled pair and the output
inverters in the same two bands; the master inwards of the o inverter): x2 5.2, y2 5.2, o 4.9, up and upb 4.2 fF,
width gain 1.05 (run g20_o2), and with this extraction the model bench at ss met bw_max (2.235 MHz, gain 1.155; run
model_ss_o2). But the pulse read 211.53 / 265.92 / 170.77 ps (run e_o2; 210.48 / 265.47 / 169.30 with the master
outermost, run e_o1): the outputs' two paths now differ by the schematic's 40 ps, and the loop's 1.24 times its
schematic time (251.5 ps; run p_e_o2) left the extraction at ss and the schematic at ff 2.09 apart. Fix: the loop's
devices 1.6 times wider again (slave stack 6.7 µm, its pull-up 10, q inverter 5/6.1, NAND 4/3.5, rst gate's stack
3.5, rstb inverter 10/13.4, master 3.2): the extraction at ss and the schematic at ff then 1.73 apart (run b1:
extraction 182.69 / 229.89 / 142.86, schematic 148.76 / 185.09 / 114.23 ps), and rst's pull-up XMA7 (with XMA8) back
to 4.6 µm to put the schematic's ff above 120 (run b2, 4.4 µm: 249.78 ps at ss on the extraction, 126.73 at ff on
the schematic). - Kept (run b3; `signoff run signoff/pfd.toml`: drc, lvs (98 fingers, 9 ports), pfd_static_offset,
SIGNOFF PASS): block 47 × 26 µm (1206.8 µm², 3137 in the second round), 147.7 fF of wiring (470.1); rst 7.60, rstb
7.04, q 6.00 / 5.84, n 5.96, qb 5.58, m 2.62 fF (17.0, 16.4, 15.2, 13.3, 12.6, 10.9 in the second round), x2 5.20,
y2 5.16, o 4.85, up 4.15, upb 4.18 fF; the detector's width gain near zero error 1.062 (run g20_b3). The margins are
small: 4.9 ps under 250 at ss on the extraction, 3.7 ps over 120 at ff on the schematic, 0.8 ps under the skew's 5
at ss. Tried and not kept: the upb inverter's nfet XMU19 1.6 µm (run b4): skew 1.82 / 2.03 / 2.63 ps, but the pulse
204.07 / 258.97 / 159.49 ps on the extraction (128.40 at ff on the schematic): the extraction at ss and the
schematic at ff 130.6 ps apart, more than the window's 130. The tracks are local interconnect (about 12.8 Ω/sq):
rst's runs 14.6 µm, about 1.1 kΩ end to end, which the project's capacitance-only extraction does not see; no
resistance extraction of the detector was run.

| Figure (tt / ss / ff) | Extraction (run e_b3) | Schematic (run s_b3) |
|---|---|---|
| reset_pulse_ps (row pfd_pulse, 120-250) | 195.32 / 245.11 / 154.13 | 160.22 / 199.00 / 123.70 |
| skew_up_ps, skew_dn_ps (rows pfd_skew_up, dn: 5) | 3.02, 3.02 / 4.20, 4.21 / 2.94, 2.94 | 1.42 / 1.92 / 1.22 |
| up_width_ps, dn_width_ps (200 ps ahead) | 395.02, 395.18 / 444.43, 444.60 / 354.28, 354.41 | 362.10 / 401.27 / 325.47 |
| updn_width_diff_ps (row pfd_static_offset, 15) | 0.033 / 0.038 / 0.030 | - |
| supply_ua | 252.9 / 242.7 / 266.1 | 226.4 / 218.3 / 236.4 |

The detector's layout key is now in signoff/norva.toml (every bench and the loop simulate its extraction). With it
and the pump's merged extraction, bench `spe` at ss reads 7.97 / 12.90 / 12.18 ps at out 0.45 / 0.85 / 1.25 V (row
static_phase: 15; pd_gain 1.321; run spe_b3), and the model bench at ss (run model_ss_b3) meets its rows: bw_min 1.706
MHz, bw_max 2.263, phase margin 61.91°, cold lock 14.98 µs; detector and pump gain 1.171 at trim code 4, static
offset +9.49 ps (fb late), overlap pulse 238.6 ps. The model bench was not run at tt or ff, nor were the noise, loop
and spur benches run with the detector's extraction in that round; they ran since, with the trim table generated again
on both extractions (norva_cp drawn: the redrawn pump in the loop's configuration; the clean-clone CI run of 7ff303b).

- What failed (design review R28): on an extraction that keeps resistance, at ss, the overlap pulse read 457 ps
  (245 capacitance-only), the skews 7.0 / 8.7 ps, the width difference 3.6 ps: 1.7–2.8 kΩ from driver to gate on
  rst, rstb, n and xu2 (poly joined across the rows, li1 tracks). Fix, kept: each gate's poly ends in a contact
  beside its own device and reaches its net's metal1 strap (70 of 90 signal gates); sources contacted in metal1
  along their whole length (one mcon at one end left 100–390 Ω of li1 to a wide device's source; now 45–130 Ω);
  rst's pull-up XMA7 with XMA8 4.6 → 5.0 µm for the straps' capacitance (pulse at ss 253.75 → 245.29 ps before the
  sources' metal). Capacitance-only (`signoff run signoff/pfd.toml` on 82d5ed9, SIGNOFF PASS): pulse 197.46 /
  248.14 / 154.97 ps, skews 3.10–4.63 ps, 161.7 fF of wiring (147.7). With resistance at ss (layout/extract_rc.toml,
  `signoff extract`, then the pfd bench on that netlist): pulse 457.26 → 405.63 ps, skews 7.04 / 8.70 → 1.68 /
  1.00 ps, width difference 3.56 → 0.61 ps; rst 2239 → 1303 Ω to XMU3, xu2 2777 → 1660 Ω to XMUC2, rstb 2702 →
  2382 Ω to XMU10. Still failing: the pulse, 1.6 times the capacitance-only one (aim: within 10 %). Cause: Magic
  puts each gate's terminal at its finger's middle, so half a finger of poly (about 160 Ω/µm of width) stays in
  every path (1607 Ω of rstb's 2382), and each drain has one mcon at one end. Tried,
  not kept: metal2 over every track (20 fF more, pulse 266.7 ps at ss capacitance-only, 472 ps with resistance);
  metal1 down the drains as well (30 fF more). Next: the reset loop's wide devices (XMU10, XMU8/9, XMR2, XMU12,
  XMR1) as more, narrower fingers, and drains contacted along their length; the block grows.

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

Second round (design review R7, R12, R13, R16, R18, R20, R21):
- What failed: cp_mismatch was measured on a pump without `mult` (R13), so N copies had one copy's mismatch. Fix:
  every device of N copies carries `mult=N m=N`.
- What failed: random UP/DN mismatch 0.9–6.3 % in 8 samples at ss once `mult` was added. Cause: the kit's mismatch
  is a threshold shift alone, σ(Vt) = A/sqrt(l·w·mult), with A = 3.36 mV·µm (nfet_01v8), 5.86 (pfet_01v8), 5.46
  (nfet_01v8_lvt) and 10.9 (pfet_01v8_lvt); the UP legs and the UP replica were lvt pfets (3.2× the nfet's A), and
  the replicas were 12.5 µm² at 25 µA. At fixed overdrive σ(I)/I = (gm/I)·σ(Vt) goes as 1/(L·sqrt(I)). Fix
  (cp_mismatch attempt 2): UP legs and replica pfet_01v8, unit legs w 10 l 1 (4× the area at the same 5 µA),
  replicas 20 units at 100 µA fed from a ×4 copy of the reference, servo and booster input pairs 20 µm². Worst of
  20 samples at ss: 1.68 % (sample 13; limit 2 %, design target 1.5 %); the same sample reads 1.96 % at tt and
  2.43 % at ff, where no row applies. Run: `signoff sim signoff/norva.toml cp --corner ss --samples 20`.
- What failed: with the legs at l 1 the DN replica fell into triode (rn 0.08 V) and its servo railed. Cause: at
  l 0.5 the kit's nfet has a higher threshold than at l 1, so an l 0.5 FVF device could not set an l 1 leg low
  enough. Fix: XM10N w 10 l 1, like the legs.
- What failed: the p booster ran 0.11 V off balance and its margin at ss was 0.149 (R18). Cause: its output common
  mode was the sinks' own Vgs (1.06 V at tt) while gp had to sit at 1.116 V. Fix: common-mode feedback referred to
  a replica of one XMP3 finger (XMP3R at 10 µA, source at vdd − 0.2 V): an nfet-pair amplifier compares pcm with
  the replica's gate and sets the sinks. pcm now sits within 2.3 mV of it at tt; margin at ss 0.16 → 0.37.
- Trim made geometric (R7): Icp = 200 µA × 1.0968^c, the product of a fine factor 1.0968^(t0+2t1) (switched groups
  of the reference copy: 40, 44, 48, 53 units) and a coarse factor 1.0968^(4t2+8t3) (switched output legs: 40, 58,
  84, 121 units), decoded by two static 2-bit thermometers. Rounding error at most 0.42 % (fine) and 0.27 %
  (coarse). The fine factor acts on the reference, common to UP and DN, so it adds no UP/DN mismatch. Measured at
  tt: 209.7 to 831.4 µA, 8.7–10.6 % a step (bench cp_trim). Code 8 gives 440 µA at tt, 5 % above 200 × 1.0968^8,
  since the ×4 copy works at 1.6 V of Vsd against its diode's 0.82 V; the trim table and the model use the measured
  current of each code.
- What failed: the servo loops rang at 1.4–5 MHz once the leg gates grew to 12 pF (the UP current 45 % off its DC
  value 10 µs after a supply ramp). This was the 4 MHz mode that the loop bench's run A met at tt (a phase error
  growing to ±75 ps by 1 µs). Cause: each servo loop had two high-impedance nodes (the amplifier's output with its
  21.6 pF, and the replica drain where two current sources meet); an AC loop-gain run (voltage injection at vb1p)
  read −195° at a 7.5 MHz crossover. Fix: leg gates fed from the FVF nodes through 50 kΩ (the 12 pF leaves the
  loop); a series 5 kΩ + 10.8 pF (DN) and 25 kΩ + 12.6 pF (UP) on the replica drains; the servo pairs degenerated
  by 50 kΩ and 100 kΩ. Loop gain now crosses at 1.3 MHz with 36° (DN) and 2.7 MHz with 35° (UP) at tt. A 1 µs
  pulsed run (detector, pump, filter at 125 MHz) shows no oscillation at tt and ss.
- What failed: at power-up the servo outputs started from their capacitors' rails and slewed about 0.1 V/µs, so
  the UP current was still 13 % off 10 µs after pd release (R18, start-up). Fix: each 21.6 pF split between vss and
  vdd (7:5 on vb1n, 3:9 on vb1p) so that the supply ramp leaves each near its operating point: row cp_startup met
  at every corner at −40 and 90 °C, settled 3.8–8.7 µs after pd release (ss −40 °C slowest). The logic enables the
  detector only after its start wait, search and fine count (about 11.8 µs after pd release), so the pump has
  settled by then.
- What failed: the dummy-node buffer held nd 9–13 mV above out over the window and 23–30 mV at 0.45 V (R16).
  Cause: summing cascodes at l 0.5 whose drains sit at different voltages, and the nfet pair short of tail headroom
  at 0.45 V. Fix: cascodes w 8 l 1, nfet pair w 16: 2–4 mV over 0.65–1.25 V, 5.5–8.6 mV at 0.45 V.
- What failed: the static phase error ran from +16.6 ps (0.45 V) to −17.4 ps (1.25 V) at ss. Cause: the steering
  switches' channel charge moved with out (UP had an 8 µm nfet with a 40 µm pfet, DN a 20 µm nfet with a 10 µm
  pfet). Fix: every switch a 16 µm nfet with a 16 µm pfet: ss −2.9 / +9.7 / −7.3 ps at 0.45 / 0.85 / 1.25 V.
- Open at this point: a mid-window offset of +20.5 ps at tt and +24.8 ps at ff (0.85 V), traced to the unequal
  capacitance of the cascode drains ap and an (XMP3 has about twice the drain of XMN3); a trim capacitor on an
  helped one corner and hurt ss, so it was not kept.
- Every DC point of the pump still needs gmin stepping (77 of 77 in the cp bench at tt); plain Newton does not
  converge even from the neighbouring point. Open (R18's second part); it sets the benches' cost.

Third round (the detector-and-pump transfer curve; design review R16, R21):
- What failed: the detector and pump's net charge per cycle against the fb offset was 1.5× too steep over ±20 ps
  (0.65 fC/ps at tt, out 0.85 V, against Icp 0.44 fC/ps), 0.86× beyond −40 ps, crossed zero at +20 to +35 ps, and
  depended on the offsets before (−11 fC at 0 ps from a fresh start, −22 fC after a sweep): pd_gain read 1.86 at
  tt and the trim table was stuck at code 0; the static offset mid-window was +20.5 ps at tt and +24.8 ps at ff.
  Cause: the local steering drivers (2/4 µm inverters into 32 µm of switch gate) gave 80 ps rising and 55 ps
  falling edges against a 170 ps overlap pulse, so the switches spent most of each pulse in transition and the
  cascode drains did not follow out (ap swung 1.05–1.25 V, an 0.58–0.77 V with out at 0.845 V); the charge of a
  pulse became a filtered, nonlinear function of its width, different for UP and DN. Fix: local drivers 8/16 µm
  (35 ps rising, 28 ps falling at the switch gates): ap and an now swing about 0.09 V. Static phase error over
  0.45 / 0.85 / 1.25 V: tt 0.2 / 6.3 / 2.2 ps, ss 4.9 / 3.0 / 4.7, ff 3.0 / 4.7 / 1.6 (bench spe; curve over
  ±100 ps at all nine out-corner pairs: zero between −4.2 and +8.6 ps). Tried and not kept: 12/24 µm drivers
  (no gain, more load on the detector), 32 µm switches (more channel charge: zero at about +20 ps).
- Found: the detector alone has a gain of 1.13–1.17 near zero (the later pulse is 6–7 ps longer when ref and fb
  arrive together, a change of the flip-flops' clock-to-output with the other side's state); linear and odd, so
  it adds gain and no offset; left as is. The local slope over ±40 ps of the crossing is 0.89–1.31× Icp
  (the aim of ±20 % holds only at ff 0.45 and 0.85 V).
- What failed: at ff, out 0.45 V the charge per cycle was not monotonic in the offset at the default tolerances
  (errors of about 3 fC, 5 ps): the net charge is the small difference of two 75 fC pulses. Fix: the spe bench
  runs at reltol 1e-4 with a 2 ps maximum step.
- Open: the spe bench's pulsed Icp reads 11 % under the pump's DC Icp (tt 392.7 against 440 µA), not traced;
  the trim table's generator takes the slope over the DC Icp, and the model measures the slope itself.

Bench cost (benches/cp.sp; CI cost, design review R26):
- What failed: the pump bench cost 0.7–0.9 run-minutes a run on the schematic and 2.0–2.9 on the extraction, about
  175 run-minutes of CI over its 108 runs. Cause: every .op or .dc point of this pump is solved afresh by gmin
  stepping (about 1300 Newton iterations, 1 s at tt on the schematic, 2.4 s on the extraction), and the bench solved
  55 of them: the op, 18 dc points of the currents, and at each of the 6 margin points the latch transient's op,
  three dc vlx points and two AC operating points. Fix: one transient carries the operating point through idd and
  the 18 current points (its t = 0 point is the op of idd), a second carries the six latch tests, and each margin
  point has one AC that takes both breaks (below): 8 operating points a run. The AC's operating points use KLU (the
  same solution to 1e-10, 1.6 times as fast); the transients stay on Sparse 1.3, with which KLU's steps wander (6
  times the Newton iterations, µA of noise on the DN current). Runs, before and after, on a machine shared with
  other runs: build/x/{cp_nom,cpx_sf,cp_ss20,cpx_sfmc}_{before,after}.
- Found: a .dc step of this pump fails to converge even when it moves vdd by 1e-13 V, while an .op given .nodeset
  values at its own solution converges in 5 Newton iterations, and a transient from that point takes steps of up to
  10 ms at 2 iterations a step. So the failure is in the sweep's continuation, not in Newton near the solution. The
  bias block's V/R loop alone (its amplifier, XF and the ×8 diode XCD, ideal n2 and vref) reproduces it at some
  biases; not traced further.
- What failed: a transient staircase of out with 0.3 µs linear ramps and 3 µs holds read the UP current up to 23 nA
  off its .dc value at ss (0.005 % of mismatch is 18 nA there). Cause: each step of out moves gp by about 10 mV and
  the p booster rings back at about 0.8 MHz, decaying with about 1.7 µs. Fix: out moves along a raised cosine over 3
  µs (4 PWL segments) and is held 1.5 µs (3 µs after the side switch), the current taken as the mean over the last 1
  µs: every current within 3 nA of the .dc value at tt and ss (runs build/x/dev5, reference .dc sweeps rerun on the
  bench's old deck); at most 200 ns a step (300 ns left 7 nA).
- What failed: the latch test's 2 µs releases called slow settling a latch. At sf −40 °C on the extraction, mismatch
  samples 4, 8, 11 and 15 printed fb_margin −1 because states A and B were 21–57 mV apart after 2 µs at out 0.9 V
  code 15 or 1.25 V code 8; released for 12 µs they come within 1.4 mV at 5 µs and within 0.3 mV at 12 µs (runs on
  build/x/cpx_sfmc_try1). Measured over all 20 samples with the bench's own sequence (at most 20 ns a step): states
  that do not latch are within 20 mV 3–4 µs after release and within 8.4 mV at 5 µs (sample 7, out 0.9 V code 15,
  which rings slowly: 9.3 mV at 6 µs, 0.9 mV at 12 µs). Sample 20 latches: at out 0.9 V code 15 the p booster sits
  at gp ≈ 0.3 V, gpx ≈ 1.4 V and oscillates ±25 mV, so A and B differ by 10–56 mV with the phase. Fix: releases of 5
  µs. The step stays at 20 ns: at 50 ns the residual 5 µs after release moved by up to 6 mV (sample 20, 1.25 V code
  8). With it the latched samples are 20 only (before: 4, 8, 11, 15, 20).
- Found: forcing sn and sp at DC (1 mΩ to sources set to the dc point's values) moved the operating point that L was
  read at. In sample 5 at out 0.45 V code 8, gp moved 12.3 mV and gpx −12.3 mV, 85 µA flowed in the source on sp,
  and L_p read 0.987, where at the pump's own operating point (unchanged at reltol 1e-3 to 1e-6) it reads 1.0007; at
  sf −40 °C nominal gp moved 4 mV and the margin 0.00035. This closes the open item on the AC's starting state
  (norva_cp drawn). Fix: sn and sp are held by a capacitor, open at DC and 1 mΩ at the AC's 1 mHz, so the AC runs on
  the circuit's own operating point. One AC takes both breaks: the injection at one strap of each booster at 0°, at
  the other at 90°; at 1 mHz every response is real to 1e-8, and the real and imaginary parts give the two breaks
  within 1e-8 of two separate runs (1e-5 at 1 Hz).
- Result (before → after, run-minutes from doc/ci_cost.py, machine shared): tt/ss/ff 2.5 → 0.8; ss 20 samples 19.0 →
  5.7; extraction sf −40 °C 2.0 → 0.5; extraction sf 20 samples and ±temperature 54.2 → 14.5. One run by itself on
  the quiet machine: 42.1 → 13.7 s at tt on the schematic, 108.5 → 31.7 s at sf −40 °C on the extraction (3.1 and
  3.4 times; the aim was 4). Of the 13.7 s, the latch transient (5000 steps of 20 ns) takes 7.8 s; with 2 µs
  releases the ratio would have been about 4. Figures: mismatch_pct within 0.0017 of before on the schematic and
  0.0049 on the extraction (sample 20, latched); every fb_margin_* within 0.0013 on the schematic and within 0.002
  on the extraction except sample 5 (above, up to 0.013) and sample 15 at 0.45 V code 15 (0.0023), both with margins
  under 0.02, and the latch verdicts above; idd_ua and icp unchanged. The fault bulk_divider_swapped still fails
  cp_margin (−1 at tt, ss and ff, split; run build/x/fault_divider_after).

Fourth round (the trim step; design review R23):
- Bench cp_step (new): the pump with norva_bias, out held at 0.85 V, the trim bits through kit inverters, one side
  on; steps 8 → 0, 8 → 15, 3 → 15 and (added later, below) 8 → 3 from the operating point at the old code, 5 µs
  after the step, the new DC value from the operating point at the new code; the settle is the last time UP or DN
  is more than 1 % off it, 999 if that is within the run's last 1 µs or if the current moved more than 0.1 % before
  the step. About 0.3-0.7 run-minutes a corner. Row cp_trim_step: the worst step at tt, ss and ff, at most 1.0 µs (63 clk62 cycles), the wait the
  controller must hold the preset on and the detector off after writing a code (R23's second part, in the logic).
- What failed: the pump as drawn did not settle after a step up. Settle (UP / DN, µs) at tt: 8 → 0 0.055 / 0.038,
  8 → 15 999 / 3.54, 3 → 15 999 / 999; ss: 0.061 / 0.043, 3.70 / 2.98, 999 / 999; ff: 0.045 / 0.218, 999 / 999,
  999 / 999 (run build/x/before_step; 999 is still off 4 µs after the step; at tt 3 → 15 UP was +155 % at 0.8 µs
  and +88 % at 3.8 µs). Causes: (1) a coarse step up switched 37-81 leg gates from their clamps (vss, vdd) onto ngl
  and pgl, about 4 pC, which the followers can take back only at their 10 µA I_b (0.4 µs); the replicas, on ng and
  pg, saw the dip, the servos wound up (vb1p 1.29 → 1.46 V), pg then ran to 0.06 V and rp to the rail; (2) the UP
  servo's margin, 25° at tt code 8 and 11-12° at code 0 (table below). A step down only opened pass gates (fast).
- Fix 1 (kept): every leg's gate stays on ngl or pgl and a coarse group is switched at its drain (XSN0-3, XSP0-3;
  the base group's switch always on); the replicas carry the same switch (XSNR, XSPR, XSNM), so legs and replicas
  see one drain level. A drain switch moves only drain charge and the change from triode to saturation (3 → 15 at
  tt: ngl +26 mV, where pg alone had moved +86 mV in 8 → 15 before). With 2 µm of lvt pfet a UP leg: tt 1.20 µs
  (run build/x/ds_tt), ss 1.46 µs, but cp_top_code at ss rose from 1.511 to 1.956 % (1.970 with the replicas' switches; runs build/x/ds1_ss, ds2_ss).
  Cause: the pfet switch's drop (about 12 mV) leaves the UP legs less Vsd, so the current falls faster when the
  cascode runs out of headroom at out 1.25 V. 4 µm a leg: 1.694 %, 8 µm: 1.574 % (runs build/x/ds3_ss, ds4_ss);
  4 µm kept (484 µm of lvt pfet on sp, 152 µm on rp).
- What failed (attempts on the compensation, settle tt / ss in µs, UP margin at tt code 0 / 15): leg-gate resistors
  XRNL, XRPL 25 → 10 kΩ: DN 0.39-0.45 µs at tt but UP 2.10 / 2.63, 11.9° / 32.5° (run build/x/t_e1); twice the
  vb1p capacitance: 3.18 / 999, 17.9° / 22.2° (t_e2; a lower crossover loses the zero's lead); XRPL 50 kΩ: 2.15 /
  2.15, 5.8° / 15.2° (t_e3); rp's zero 12.5 kΩ + 50.4 pF: 1.38 / 1.49, 22.9° / 40.0° (t_e4). Cause, from the loop
  split into its parts (voltage injection at vb1p, tt, code 0, run build/x/acx/refk): pg/vb1p lags about 50° from
  0.1 to 5 MHz (the FVF's output pg is a high-impedance node, about 350 kΩ, with 15 pF of replica and leg gates on
  it); rp is not an integrator but about 30 kΩ (the replica's output resistance at 0.2 V of Vsd), lagging 12-25°; the
  servo's 21.6 pF the one integrator. At 2 MHz that left 15-25°, and no RC on rp or vb1p moves it much.
- Fix 2 (kept): a PI zero in each servo, the 21.6 pF behind a resistor (XRZP 5 kΩ, zero at 1.5 MHz; XRZN 10 kΩ,
  0.74 MHz): UP 71° / 80° and DN 93° / 89° at tt (codes 0 / 15); settle tt 0.73 µs, ss 0.77 µs (run t_pi1). Then
  XRPL 25 → 10 kΩ (the legs' charge comes back with 0.12 µs): tt 0.54, ss 0.68 µs (t_pi2).
- What failed: without the RC on rp (XRSP, XCSRP) the UP margin stays 61-88° and the step improves to tt 0.47, ss
  0.56, ff 0.61 µs (t_pi3, t_pi3ff), but cp_startup failed at ss −40 °C: the RC to vdd had held rp up while the
  supply ramps; without it rp sat low at pd release, the servo wound vb1p up to 1.45 V, pg ran to 0 V, and the
  degenerated servo (0.19 V of headroom on rp drives only 1 µA through its 100 kΩ) brought it back at 0.05 V/µs: pg
  0.045 V against 0.49 V DC 10 µs after release (rerun in build/x/st_f0; with the RC kept, build/x/st_f1). With 5 or
  10 kΩ in the RC the p booster's gates were still 46-50 mV off. Fix: the RC kept as it was.
- Result then (commit 32940b0; runs build/x/after_a, after_ss, after_cp): cp_trim_step 0.541 / 0.682 / 0.596 µs
  at tt / ss / ff over the first three steps; cp_startup 1 everywhere, but at ss −40 °C UP still 0.73 % off DC and
  the p booster's gates 14 mV off (baseline 0.0022 %, 8 mV; limits 3 % and 50 mV).
- What failed: the bench lacked design review R23's own step, 8 → 3 (fine and coarse at once): on that pump it read
  UP / DN 0.849 / 0.252, 0.894 / 0.670, 0.825 / 0.246 µs at tt / ss / ff (run build/x/after_b; before this round
  2.65 / 1.03 µs at ss, the review's 2.7 / 1.0, run build/x/s83_before_step), the slowest of the four. Cause: UP
  overshoots by 6 % 0.5 µs after the step and comes back with rp's RC (25 kΩ, 12.6 pF, 0.31 µs); the UP servo's
  pair, degenerated by 100 kΩ, drives only 1 µA for 0.19 V on rp. Fix: the step 8 → 3 added to the bench; XRSPA,
  XRSPB 100 → 50 kΩ (the servo's gain and its large-signal current doubled): UP margin 69-78° at a 5.5-6.4 MHz
  crossover (tt, ss), and cp_start settles sooner everywhere (ss −40 °C: 7.28 µs, UP 0.0017 % off; run
  build/x/t_rsd50_start).
- Result (commit 0309116; runs build/x/final_step, final_ss, final_cp, t_rsd50_start; the machine was shared):
  cp_trim_step 0.629 / 0.764 / 0.625 µs at tt / ss / ff (limit 1.0 µs); by step (UP / DN, µs) tt 8 → 0 0.471 /
  0.241, 8 → 15 0.209 / 0.227, 3 → 15 0.335 / 0.365, 8 → 3 0.629 / 0.242; ss 0.621 / 0.268, 0.329 / 0.161, 0.618 /
  0.367, 0.764 / 0.670; ff 0.516 / 0.236, 0.156 / 0.186, 0.346 / 0.355, 0.625 / 0.246. Before → after on the pump's
  other rows: cp_top_code 1.511 → 1.652 % (the drain switches' drop); static_phase 5.19 → 4.83 ps; cp_mismatch at
  ss (20 samples) 1.411 → 1.371 %; cp_margin 0.358 / 0.366 / 0.347 → 0.357 / 0.365 / 0.347 at tt / ss / ff;
  cp_margin_mc (60 samples) worst 0.292 → 0.282; cp_startup 1 at every corner and temperature (baselines: runs
  build/x/before_cp, build/base/build/x/before_ss and before_start, a checkout of 3500a3b). Run-minutes (doc/ci_cost.py):
  cp_step 1.7 before (three steps) → 1.5 after (four), cp_start 1.5 → 1.5, cp_trim and spe 3.4 → 3.7, cp with 60
  samples 32.4 → 20.9 (the load of the shared machine, not the pump, sets that difference). Not run: the pfd, loop,
  model, noise and spur benches, and the extracted pump (its layout is the pump before this round: signoff/pending,
  cp:lvs, which reads 87 / 84 nfet_01v8, 46 / 37 pfet_01v8 and 35 / 40 pfet_01v8_lvt devices, layout / schematic).
- Outside the row, both temperatures at each corner (`signoff sim signoff/norva.toml cp_step --corner tt,ss,ff --at
  temp=-40,90`, run build/x/final_temps): 0.661 / 0.636, 0.692 / 0.764, 0.625 / 0.515 µs at tt, ss, ff (−40 / 90 °C).
- Devices of the drawn pump that moved: XGN1-3 and XGP1-3 (pass gates and clamps, 9 a side) removed; XMN1B,
  XMN1K1-3, XMP1B and XMP1K1-3 now drain onto their switches, with their gates on ngl and pgl at every code; XSN0-3,
  XSP0-3, XSNR, XSPR, XSNM, XRZN and XRZP added; XMNR, XMPR and XMNM drain onto their switches; XRNL and XRPL l 24 →
  9; XRSPA and XRSPB l 97 → 48; XCSN, XCSN2, XCSP and XCSP2 moved from vb1n, vb1p to vb1nc, vb1pc.
- Servo loop margins (doc/servo_margin.py on the cp_step run folders: a source in series with the follower's gate,
  T = −v(servo side)/v(gate side), both sides steered to nd, out 0.85 V; crossover MHz / phase margin °):

| loop | code | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| UP | 0 | 2.22 / 11 | 6.16 / 70 | 1.92 / 11 | 5.52 / 69 | 2.66 / 12 | 6.58 / 74 |
| UP | 8 | 2.21 / 25 | 6.40 / 70 | 1.88 / 25 | 5.67 / 69 | 2.67 / 27 | 6.95 / 75 |
| UP | 15 | 2.25 / 32 | 6.07 / 78 | 1.93 / 28 | 5.69 / 72 | 2.17 / 47 | 5.80 / 90 |
| DN | 0 | 1.32 / 28 | 2.64 / 94 | 0.75 / 30 | 1.09 / 87 | 2.55 / 17 | 5.37 / 83 |
| DN | 8 | 1.27 / 32 | 2.56 / 97 | 0.71 / 31 | 1.05 / 88 | 2.30 / 29 | 5.52 / 86 |
| DN | 15 | 1.86 / 32 | 4.87 / 89 | 1.11 / 35 | 2.58 / 100 | 2.97 / 19 | 7.25 / 79 |

  Before: runs build/x/before_step (the pump of main 3500a3b); after: build/x/final_step (commit 0309116).


Skewed corners (design review R22; the rows pump_margin_skew and pump_margin_skew_mc of the drawn configuration):
- What failed: the boosters' margin nearly ran out at sf, 1.71 V, −40 °C: 0.028 on the schematic (0.023 on the
  extraction), and of 20 mismatch samples there 5 were below 0.01 on the schematic (samples 9 and 10 latched, 6, 14
  and 15 at −0.010, −0.007 and −0.012; run build/x/base_sfmc_sch); at sf 90 °C 0.307, at fs 0.423 / 0.607 (−40 / 90
  °C; run build/x/base_skew_sch); at tt, ss and ff 0.358 / 0.366 / 0.347 (run build/x/base_ttssff). Cause: the p
  booster's loop gain, L = (k·Gmb·Z)² with Gmb = gmb/(1 + (gm + gmb)·Rs) of the bulk-driven pfet on its 10 kΩ
  folding resistor and Z the parallel of that pfet's cascode resistance, the sink XBP9 and the 2.4 MΩ divider and 3
  MΩ sense resistors. Z was set mostly by the transistors. At sf the kit moves the lvt pfet's threshold by −0.149 V
  (|Vth| up) and the nfet's by −0.027 V: read on the devices at −40 °C, XBP5's |Vth| is 0.756 V at sf against 0.451
  V at fs and 0.493 V at tt. gp, the gate of XMP3 (held at its replica XMP3R), then sits low, XBP5's Vsd rises from
  0.45 V (tt) to 0.72 V and its gds falls from 2.65 to 1.81 µS, so its cascode resistance rises from 0.92 to 1.43
  MΩ; the divider's tap falls with gp, which forward-biases the well and raises gmb from 25.0 to 29.7 µS. L_p read
  0.638 at tt and 0.972 at sf −40 °C (1.52 times); L_n 0.586 and 0.726 (1.24 times). At fs 90 °C the same cause
  works the other way: XBP5's Vsd is at its Vdsat (0.29 V) and L_p is only 0.09–0.16 (the UP current's span over
  the window is 0.36 % there). Method: a scratch deck (build/x/ex, not committed) with the pump bench's netlist,
  corner and operating point at one out level and the bench's own 1 mHz AC with its four injections, and the
  devices' gm, gmbs and gds; it reads the bench's L to 1e-6 (0.971976 at sf −40 °C, 0.45 V, code 8), in about 4 s
  a corner.
- What failed (tried, not kept): a longer sink (XBP9/10 and XBPCN w 4 l 8): L_p at sf −40 °C 1.58 times tt, worse,
  as the transistors' share of Z grows; XBP5/6 w 20 l 2 alone: 1.48 times; XBP5/6 w 40 l 2 with the lower
  resistors below: 1.34 times (against 1.24 at w 20).
- What failed: lower resistors alone (dividers 0.8 MΩ, sense 1 MΩ, k kept) took the ratio to 1.27, with XBP5/6 w
  20 l 2 to 1.19, and with dividers 0.4 MΩ and sense 0.5 MΩ to 1.13 (L_p then 0.18 at tt). Raising k to bring L back
  lowers the tap's DC by k·(vdd − gp), which forward-biases the well most where gp is low, so at k 0.33 the ratio is
  1.26 again (0.4 / 0.5 MΩ). That pump (k_p 0.33, k_n 0.43 on 0.4 MΩ dividers, 10 µA tails) held 0.381 at sf −40
  °C and 0.46–0.49 at tt, ss and ff (runs build/x/a1_skew_sch, a1_ttssff), but: (1) the boosters' gain fell about
  3.5 times with Z (0.45 → about 0.19 MΩ at tt): the pump's output conductance at tt, out 0.9 V rose from 206 to 800
  nS, the UP current's span over the window from 0.025 to 0.095 %, and cp_top_code from 1.511 to 1.736 % at ss
  (limit 2; run build/x/a2_trim_ss against build/x/base_trim_ss); (2) with k_n 0.43 the planted slip
  bulk_divider_swapped (k → 1 − k = 0.57) left L_n 0.93 and a margin of 0.056 at tt, 0.08–0.11 at ss and ff: the
  fault would pass cp_margin. Cause: low resistors cost gain in proportion, and k near 0.5 leaves a swapped divider
  near the unswapped one.
- What failed: the next pump, (a) XBN7/8 w 10 l 2 and XBP5/6 w 20 l 2 (their w/l kept, ro about doubled), (b) the p
  booster's dividers 0.4 MΩ (k 0.36) and sense 0.5 MΩ, the n booster's dividers 0.8 MΩ (k 0.35) and sense 0.5 MΩ,
  (c) both input-pair tails 30 µA, held on the schematic (sf −40 °C 0.350, its 20 samples 0.336–0.361; runs
  build/x/a3_skew_sch, a3_sfmc_sch), but on its extraction 5 of the 20 samples at sf −40 °C printed −1 (samples 3,
  7, 8, 12, 16; `signoff run signoff/cp.toml`, run build/x/a3_cprun.txt) though their states A and B agreed within
  0.43 mV: gp sat at 0.145 V at code 15, out 1.25 V, within the bench's 0.15 V of the rail. Cause: there the UP side
  is out of its compliance (sp 1.58 V against rp 1.48–1.52 V: XMP3 in triode), the p booster is driven to its limit
  (L_p 0.01–0.04, as before this change), and its common-mode loop holds gp + gpx = 2·vgpr (about 1.72 V at sf −40
  °C), so gp's floor is 2·vgpr less gpx's ceiling, which is its folding node pf2; with a 30 µA tail the pair can
  lift pf2 to 1.60 V. Read on the extracted netlist of those samples with the scratch deck: gp's floor 0.14–0.19 V
  with a 30 µA tail, 0.20–0.25 V with 20 µA, 0.31–0.35 V with 10 µA (runs build/x/ex/x_a3, x_p20, x_p10).
- Fix: (a) and (b) as above with the p booster's k 138/400 = 0.345; (c) the n booster's tail 30 µA (XBNT 6 units)
  and the p booster's 20 µA (XBPT 4 units; 10 µA each before). The pairs' gm buys back part of the gain that the
  lower Z costs: the pump's output conductance at tt, out 0.9 V, code 8 (both sides on, scratch deck) is 206 nS
  before, 800 nS with (a) and (b) and 10 µA tails, 421 nS as built (sp moves 1970 → 4260 µV per volt of out, sn 254
  → 338; with 10 µA tails 7696 and 816). The
  n booster's divider stays at 0.8 MΩ so that a swapped divider gives k 0.65 (L_n 2.4–3.2 at tt, ss and ff: it
  latches). L at sf −40 °C is now 1.15 (n) and 1.25 (p) times its tt value. Cost: about 30 µA of supply. Results
  (runs build/x/a4_*, and `signoff run signoff/cp.toml` for the extraction; before: the same commands on the
  pump before this change, runs build/x/base_*; machine shared with other runs):

  | row | before | after |
  |---|---|---|
  | pump_margin_skew, schematic: sf −40 / 90 °C, fs −40 / 90 °C | 0.028 / 0.307 / 0.423 / 0.607 | 0.350 / 0.410 / 0.498 / 0.541 |
  | pump_margin_skew, extraction | 0.023 / 0.304 / 0.421 / 0.605 | 0.339 / 0.401 / 0.490 / 0.535 |
  | pump_margin_skew_mc, schematic, 20 samples at sf −40 °C | −1 (samples 9, 10 latched; 5 below 0.01) | 0.337 (sample 12); all 0.337–0.361 |
  | pump_margin_skew_mc, extraction | −1 (sample 20 latched; 5 at −0.0007, 15 at 0.0069) | 0.325 (sample 4); all 0.325–0.352 |
  | pump_mismatch, extraction, 20 samples at ss | 1.474 % (sample 4) | 1.925 % (sample 14) |
  | cp_margin, tt / ss / ff | 0.358 / 0.366 / 0.347 | 0.437 / 0.416 / 0.469 |
  | cp_margin_mc, 60 samples | not rerun (0.292 in the README's CI run) | 0.409 (ss sample 5) |
  | cp_mismatch, 20 samples at ss | not rerun (1.412 % in the README's CI run) | 1.350 % (sample 17) |
  | cp_top_code, ss | 1.511 % | 1.483 % |
  | cp_startup, tt / ss / ff at −40 and 90 °C | met at all six; settled 4.7–10.0 µs (ss −40 °C slowest) | met at all six; settled 4.5–9.5 µs after pd release (ss −40 °C slowest) |
  | static_phase, ss (0.45 / 0.85 / 1.25 V) | 5.19 ps (4.40 / 2.14 / 5.19) | 5.20 ps (4.40 / 2.16 / 5.20) |

  pump_mismatch's 20 samples on the extraction have the same spread as before (UP − DN at 0.9 V: mean 0.34 %,
  σ 0.69 % against 0.36 % and 0.68 %; mismatch_pct's mean 0.656 % against 0.663 %); the worst sample moved because
  the redrawn netlist gives each seed's draws to its devices in another order. The row stays thin (design target
  1.5 %): at that spread about one sample in 130 would pass 2 %. Nominal figures at tt / ss / ff: mismatch_pct
  0.238 / 0.337 / 0.091 → 0.246 / 0.333 / 0.106 %; the UP current's span over the window 0.025 / 0.034 / 0.026 →
  0.052 / 0.061 / 0.066 %, at fs 90 °C 0.355 → 0.280 %; supply 1147.5 → 1177.4 µA at tt. The fault
  bulk_divider_swapped, its patch rewritten for the new divider (k 0.35 → 0.65): cp_margin −1 at tt and ss and
  −1.98 at ff, the two breaks split (run build/x/fault_divider_a4, on a copy of the pump with the patch applied).
  The layout script needed no change: it draws every device from the schematic's sizes (booster rows still one mirrored row each in
  its guard ring, the bulk-driven pfets in wells of their own); drc and lvs pass, and the planted well slip
  (fault_layout_well) still fails lvs. Run-minutes (doc/ci_cost.py; shared machine, 3 runs side by side):
  extraction `signoff run signoff/cp.toml`'s 44 bench runs 30.3 → 36.1 and, in a second whole run with the pending
  row removed (SIGNOFF PASS), 28.8 (first run: sf samples 16.5 → 21.3, ss samples 11.4 → 11.7), schematic skewed corners 2.8 → 1.8, schematic sf samples 7.6 → 11.6 (the before run at -j 2).
- Found: the kit's sf corner (slow-n fast-p in the specification's table) shifts the lvt pfet's threshold by
  −0.149 V and the standard pfet's by −0.037 V, which for a pfet raises |Vth|, and the nfet's by −0.027 V: read on
  the devices at −40 °C, the lvt pfets are the slower and the nfets the faster at sf (XBP5 |Vth| 0.756 V at sf,
  0.451 V at fs; XBP1's Vth 0.779 V at sf, 0.828 V at fs). The review's reason holds either way (the pump's UP and
  DN sides move apart); the corner's description is the specification's, not changed here.
- Open: at sf −40 °C, code 15, the UP side leaves its compliance at out 1.25 V (sp 1.58 V against rp 1.48–1.52 V)
  and in some samples already near 0.9 V (sample 3 of the extraction: L_p 0.12–0.24 at 0.9 V with tails of 10–30
  µA); the p booster is then at its limit, as it was before this change. At fs 90 °C XBP5 sits at its Vdsat and L_p is 0.1–0.2, so the UP side
  there is boosted little (span 0.28 %).

## norva_cp drawn (layout/norva_cp.tcl)

The pump is drawn by one Magic script on the kit's device generators, one finger a unit (803 fingers, 12 dummies,
34 resistors as 238 generator segments, 49 MIM units), checked by `signoff run signoff/cp.toml` (drc, lvs) and
extracted with capacitance only (`make pex`). Figures below: `signoff sim signoff/norva.toml BENCH` on the extracted
pump (commit ccd9db7, where that configuration gave the pump its layout key) unless marked schematic.
- What failed: XBFCH (32 × 32 µm) failed the kit generator's check, which clamps cap_mim_m3_1 to 30 µm. Cause: a
  generator limit (the DRC decks set no maximum). Fix: XBFCH is two 22.6 × 22.6 µm units (the same 1021 µm²), which
  the generator draws as it is.
- What failed: a second build painted over the first. Cause: Magic's `load norva_cp` read the cell saved by the
  previous run. Fix: the script empties build/layout/cells before it starts.
- What failed: the boosters' guard ring failed Magic's li.5 at its eight corners. Cause: contact strips painted
  with no local interconnect beyond their ends. Fix: local interconnect 0.08 µm wider than the contact on every
  side.
- What failed: Magic's extraction writes each drawn finger as a device of its own: 815 transistors for ngspice
  to evaluate in every bench (dummies included), where the schematic has 176 transistor lines (not timed). Fix:
  layout/merge_parallel.py writes the extraction's identical parallel fingers as one device of mult=N m=N (the
  kit's mismatch divides by sqrt(l·w·mult), so N fingers keep the mismatch of N) and leaves out dummies with all
  four terminals on one net; the sign-off configurations simulate that netlist (`extracted`). Its operating
  point at tt agrees with the schematic's within 0.12 mV at the 23 nodes read (run build/lead/op: schematic
  against the merged extraction, before the layout's last changes).
- What failed: `signoff extract signoff/cp.toml` refused to run once the configuration named the merged netlist,
  which it is itself the source of. Fix: the extraction for `make pex` has its own small configuration,
  layout/extract.toml, outside signoff/.
- What failed: on the extracted pump the boosters did not come back after the latch test's push: gn, gnx, gp and
  gpx swung together at about 2.4 MHz for 10 µs and more (cp at ss: fb_latch_mv 369–1104, margin −1), though the
  same pump started from its operating point stayed put. Cause: the four 3 MΩ common-mode sense resistors, drawn
  as 30 segments each, carry their poly capacitance along their length; the kit's model of one resistor puts it at
  the two ends, where it left the common-mode loops stable. The schematic with only those resistors split the same
  way rang the same (runs build/lead/latch p_sch20, and the layout helper's); removing every wiring capacitance did
  not stop it (p_nocap). Fix (a circuit change): 0.1 pF (7 × 7 µm MIM) across each sense resistor, a zero in each
  common-mode loop: fb_latch_mv 0.02–1.3 mV at tt, ss and ff, margin 0.356 / 0.364 / 0.345 (run build/lead/sim_cp3).
- What failed: the pump bench's latch test could not see a latch (design review R18). Cause: in this deck Newton
  never converges from the neighbouring point, so every dc point is solved afresh by gmin stepping and a dc sweep
  carries no history: the states at vlx = 0 reached from +2 V and from −2 V were the same computation. Fix: the
  latch test is a 6 µs transient (+2 V, 0 V: state A; −2 V, 0 V: state B; 2 µs at each 0), and the bench prints
  their difference as fb_latch_mv; one dc sweep stays for the rail check and the AC's starting state. On the
  schematic every row figure is unchanged and the bench runs 11 % faster (runs build/cost/cp_v2_ss_mc, cp_v2_ttff).
- Open: fb_margin's AC operating point is the last dc point's (+2 V of push); starting it from the settled state
  moves the ss margins by up to 0.03 either way (run build/cost/acstart).
- What failed: the extracted wiring moved the static phase error of the detector and pump at ss from 4.9 / 3.0 /
  4.7 ps (schematic) to 2.5 / 14.9 / 7.2 ps at out 0.45 / 0.85 / 1.25 V (spe, run build/lead/sim_spe_ss), and the
  static offset at ff from 7.1 to 22.3 ps (spur bench); the detector and pump's gain near lock at ff rose from
  1.09 to 1.46, so the model's bandwidth at ff read 2.73 MHz (bw_max 2.5) and model_agreement 23.1 % (loop at ff,
  run build/lead/sim_loop_ff). Cause: the extraction's capacitance on the steering nodes and switch gates: with
  every wiring capacitance of the pump removed the ss figures return to 4.3 / 2.2 / 5.1 ps; with only those
  touching sn, sp, an, ap, out, nd and the switch gates removed, 4.5 / 7.0 ps (runs build/lead/spev); at tt
  mid-window, removing those on an, ap, sn and sp, or those on the four switch gates, takes 21.2 ps to 14.6 ps each
  (runs build/lead/spev_tt). Fix: none yet; a new steering was tried and not kept (entries below), and
  signoff/norva.toml keeps the pump's schematic (pending pump_extracted_loop).
- Tried and not kept (a second drawing, outside the committed script): vss shield tracks beside every switching
  and high-impedance track and between the channel's trunks, the output core as one stack with the UP side mirrored
  about the switch row, MIM arrays beside their nets' rows (477 × 1132 µm). Couplings fell (gn–nd 34 → 0 fF, rp–sp
  54 → 3, rm–rn 50 → 2), and spe at ss read 4.8 / 6.7 / 10.9 ps, but at ff still 4.0 / 16.5 / 1.0 ps (14.9 and
  17.6 ps mid-window before). Each redraw of the core wiring moved spe by 3–8 ps either way, smoothly with the
  capacitances (1 % on every capacitance moves it 0.1 ps). Cause: the net charge a cycle is the difference of two
  pulses of about 75 fC, and 20–60 fF on an, ap and the switch gates moves it by several fC; about half of that
  capacitance is inside the kit's finger cells (source–drain 1.1–1.7 fF a finger, drain to guard ring 1 fF), where
  no wiring reaches. The steering has to be made insensitive to those capacitances (next entries).
- Found, and tried: on the extraction the four switch gates rose in 45–60 ps (10–90 %), where the
  schematic's rose in about 30 ps, and the detector's own outputs in 60–90 ps: each carried 26–35 fF of the pump's
  port wiring (ports on the top edge, trunks 500–900 µm long, up–lb 14.5 fF, upb–gk1 and upb–ngl 10 fF) besides the
  24 µm of driver gate (waveforms at tt, out 0.85 V: runs build/lead/off wave_base, wave_sch). At out near 0.85 V a
  standard-Vt transmission gate conducts weakly (its nfet's and pfet's overdrives both near 0.3 V at the crossover),
  so ap and an swung about 0.1 V at each edge, and the charge that swing moves between out and nd depends on the
  edges' timing and on every femtofarad there. Measured at tt, out 0.85 V, on the extraction with its devices
  edited (run build/lead/off): 21.2 ps as drawn; 17.0 with 3× drivers; 9.0 with a second driver stage (8/16 µm, then
  4 × 8/16 µm); 4.3 with lvt switches besides; the same on the schematic −3.0 ps. Tried (circuit and layout): two
  inverters on each detector output, the second four times the first (the detector still sees 24 µm of gate);
  lvt switches (nfet 16 µm, pfet 20 µm at the lvt pfet's 0.35 µm minimum length); a grounded shield track beside
  every track of an, ap, out, nd, the driver and gate nets in the core's rows; the detector's four inputs leave at
  the block's right edge beside their drivers, other ports stay on the top edge. Before the shields, every coupling
  of those nets to another signal, grounded in the extraction, moved tt from 7.0 to 3.8 ps (run build/lead/off
  nlsa_tt). Result on that drawn pump (commit ee11302; runs build/lead/s8f_spe_ss, _tt, _ff): static phase error
  0.7 / 7.4 / 11.6 ps at ss (out 0.45 / 0.85 / 1.25 V; row static_phase 15), 1.9 / 2.9 / 7.8 at tt. Not kept: its
  gain near lock (the next entries).
- What failed: with 16 µm lvt pfet switches the top code's UP current fell 3.5 % from out 0.45 to 1.25 V at ss
  (row cp_top_code 3.53 %, limit 2; 1.57 % with standard-Vt switches). Cause: at the lvt pfet's 0.35 µm length the
  switch drops more, and the cascode XMP3 loses its saturation at 1.25 V. With 24 µm: cp_top_code 0.44 %, but the
  static phase error at 1.25 V at ss rose to 18.0 ps (run build/lead/s8e_spe_ss). Cause: at 1.25 V the pfets carry
  the current, and a 24 × 0.35 µm lvt pfet holds about 50 fC of channel charge, against about 1 fC in the lvt nfet;
  a few per cent of asymmetry in how it splits between out and ap at the two edges is several femtocoulombs a
  cycle. Then 20 µm (cp_top_code 1.10 %, run build/lead/s8f_trim_ss; spe at 1.25 V 11.6 ps at ss), not kept with
  the rest of that steering. For a next steering: the pfets' channel charge sets its largest static phase error; a
  half-size dummy switch on each side, or a shorter standard-Vt pfet in parallel, would cut it.
- What failed: with that pump's extraction in signoff/norva.toml, the detector and pump's gain near lock (the
  loop bench's net charge at ±20 ps about the lock point, over the DC Icp) read 1.53 at ss and 1.65 at tt (1.05 at
  ff), against 1.06 on the same pump's schematic at ss, so the model's bandwidth read 2.86 MHz at ss and 2.72 MHz
  at tt (bw_max 2.5; runs build/lead/s8f_loop_ss, _tt, _ff; the ff run's model rows 1.85–2.04 MHz). Cause, not
  found: with every wiring capacitance of the extraction removed the charges a cycle equal the schematic's (−8.43 /
  +6.64 fC at ss); removing the capacitance of one group of nets at a time (nd; sn and sp; an and ap; the switch
  gates and their drivers; the ports up, upb, dn, dnb and out; the bias and servo nodes), or grounding the couplings
  between the UP and DN paths, leaves the slope at 18.4–21.9 fC per 40 ps against 15.1 on the schematic (ss, the
  loop bench's charge decks: run build/lead/gain). The gain grows with the whole of the capacitance, not with one
  net's. The net charge against fb's offset at ss (run build/lead/gain, sweep_G0 and sweep_G1) rises 0.35 fC/ps
  from −60 to −40 ps, as Icp (356 µA) should, but 0.44–0.64 fC/ps within ±20 ps of lock and 0.45–0.5 fC/ps from +20
  to +60 ps, where the UP pulse is the wider; the schematic's stays within 0.27–0.50 fC/ps with no such rise. It is
  not the bench's short start: measured after 480 ns of pulses instead of 40 ns the gain reads 1.59 (run
  build/lead/gain L0, L1).
- What failed: the same steering on its schematic, in `.ci/run` on a clean clone of commit ee11302 (stopped once the
  model rows were in): the gain near lock read 1.49 at ff (static offset −8.0 ps; 1.08 at tt and 1.06 at ss in runs
  build/lead/s9_loop_tt and _ss), and the model's bandwidth at ff 2.54–2.81 MHz (bw_max 2.5; 1.92–2.11 before). The gain near lock of this pump moves
  by half from corner to corner and between schematic and extraction, where the standard-Vt steering holds
  1.09–1.15 on the schematic. Fix: the pump went back to the standard-Vt switches and one-stage drivers (commit
  257f16a), keeping the mismatch sizing below; with it the loop bench's charge decks on the schematic read gain
  1.09 / 1.09 / 1.10 at ff / tt / ss (run build/lead/mmchk). Open: signoff/norva.toml keeps the pump's schematic
  (pending pump_extracted_loop). That schematic has no wire loads since the pump was drawn (LVS refuses ideal
  capacitors), so there the pump is simulated with no wiring.
- What failed: the pump's UP/DN mismatch had a thin margin: 1.70 % worst of 20 at ss on the schematic (sample 13)
  and 2.46 % on the extraction (sample 19; limit 2 %, design target 1.5 %). Cause: a 1 mV gate step on each device in
  turn (cp deck at ss, out 0.45 / 0.85 / 1.25 V) times its σ(Vt) gave σ(UP−DN) = 0.82 % of Icp: the UP replica XMPR
  36 %, its nfet twin XMNM 28 %, the n booster's folding sinks XBNF1/2 (w 1.5 l 0.5, σ(Vt) 5.3 mV) 13 %, the legs
  15 %, the DN servo's loads 5 %; XMNR, the FVF devices and the reference add nothing (the DN servo moves UP and DN
  together). Fix: XMPR, XMNM and XMNMC 38 units (XMNMC and XMNMCD w 10 l 1), XBNF1/2 w 4.5 l 1.5, XMSNLA/B w 4 l 4:
  σ 0.60 %, worst of 20 1.41 % on the schematic (sample 1; runs build/mm/runs/w1_ss20, tables build/mm/sens,
  sens_w1) and 1.475 % on the extraction (sample 4; `signoff run signoff/cp.toml`, run build/mm/runs/cp_toml, on the
  layout of commit 257f16a). The row pump_mismatch is met at its fourth attempt.
- What failed: with the replicas at 44 units the servo loops lost their margin (UP 12° at ss, 4° at ff; DN 8° at
  ff). Cause: the replicas' gates load the FVF nodes pg and ng (1.8 pF more on pg took the UP loop from 31° to
  18°). Three times the dominant capacitors restored 29–37° but slowed the start-up: at ss −40 °C the UP FVF stayed
  railed (pg at 0 V) past the 10 µs of cp_start. Fix: 38 units, and the leg-gate resistors XRNL/XRPL at 25 kΩ, whose
  legs' 12 pF damps the FVF nodes: loops 25–32° at tt, ss, ff (26–36° before), cp_start met everywhere, at ss
  −40 °C with about 1 µs to spare (settle 10.0 µs, 8.6 µs before). Runs build/mm/lg, build/mm/runs/v1_ss20,
  v3_start_ss, w1_start_*. Open: the UP servo loop's 25° at ss and tt is thin.

- What failed: the merged extraction (layout/merge_parallel.py) had never been compared with Magic's own
  (design review R25); it averaged ad/as and pd/ps without turning fingers whose drain and source are reversed, and
  grouped fingers on w and l alone. Cause: a latent fault, not active on this layout: no finger is reversed against
  its group (0 of 857), every finger but the 12 shorted dummies (left out) has ad = as. Fix: a reversed finger's
  junctions are swapped before the mean; fingers merge only when every parameter but the junction geometry agrees;
  m and mult must agree. The written netlist is byte for byte the same on this layout, and per net it carries the
  same gate, junction, MIM and wiring capacitance as Magic's (3971 per-net totals compared). Merged against Magic's
  unmerged, at ss, pump from its extracted layout (`signoff sim` on scratch configurations): pump bench mismatch
  0.33746 / 0.02436 % at 90 / −40 °C in both (UP/DN 356.671/355.539 and 373.996/373.932 µA); static phase error
  4.645 / 14.403 / 7.216 ps merged and 4.649 / 14.394 / 7.226 ps unmerged at 0.45 / 0.85 / 1.25 V (within 0.01 ps),
  pd_gain 1.539 against 1.533 (not traced). Magic's unmerged netlist costs 2.5–4 times the merged one (pump bench
  14 against 3.6–5.9 minutes a run, spe 44 against 17–21).

Redrawn after the trim-step change (design review R23; norva_cp, fourth round):
- What failed: lvs (pending cp:lvs): the script drew the pump before the trim step, 87 / 84 nfet_01v8, 46 / 37
  pfet_01v8 and 35 / 40 pfet_01v8_lvt devices (layout / schematic). Cause: the schematic moved (drain switches
  XSN0-3, XSP0-3, XSNR, XSPR, XSNM in place of the gate switches XGN1-3*, XGP1-3*; XRZN, XRZP added; the legs and
  replicas drain onto the switches); the script reads sizes and nets from the schematic, but its placement lists
  still named the gate switches. Fix: the drain switches are drawn as two rows, each between its legs'
  common-centroid block and its cascode, in leg order with the replicas' switches last: XSN0 XSN1 XSN2 XSN3 XSNR
  XSNM above the DN legs, XSP0 XSP1 XSP2 XSP3 XSPR below the UP legs (the UP row wraps into rows of 300 µm), so the
  DN and UP sides are drawn alike about the steering; XRZN and XRZP in the resistor rows; the gate switches' row
  removed. The legs' and replicas' common-centroid blocks are unchanged (3 × 63 and 3 × 53 units).
- What failed: the first redraw did not match: 129 nets in the layout, 130 in the schematic, k1 and xn one net
  (netgen also listed bf_ga among the unmatched). Cause: the trunk allocator let two nets share a metal4 column
  when one's span ended exactly where the other's began (xn 503.69-631.05 µm and k1 631.05-855.41 µm, both at x 69
  µm; its test for a free column was strict, so abutting trunks touched). A latent fault: on the earlier drawing no
  two spans had met. Fix: trunks in one column keep 0.5 µm apart.
- Result (commit e9a2c6d; `make pex`, then `signoff run signoff/cp.toml -j 3`, run build/x/draw_cp_after, a copy of
  build/signoff/cp; the machine was shared): drc clean (KLayout deck and Magic), lvs match, area 4.0104 × 10⁵ µm²
  (4.10 × 10⁵ before); 929 fingers and 12 dummies, 36 resistors, 49 MIM units; the merged extraction has 169
  transistors and 17 MIM devices, the schematic's. The fault fault_layout_well is still caught by lvs (its patch's
  context moved 16 lines). Rows on the extraction, before (the layout of commit 257f16a) → after:

| row | corner | before | after |
|---|---|---|---|
| pump_mismatch (max 2 %) | ss, 20 samples | 1.475 % (sample 4) | 1.016 % (sample 15) |
| pump_margin_skew (min 0.01) | sf −40 / 90 °C | 0.023 / 0.304 | 0.0233 / 0.3033 |
| pump_margin_skew | fs −40 / 90 °C | 0.421 / 0.605 | 0.4221 / 0.6050 |
| pump_margin_skew_mc (min 0.01, pending) | sf −40 °C, 20 samples | 3 below 0.01: sample 20 −1 (latched), 5 −0.00066, 15 0.0069; best 0.048 | 3 below 0.01: sample 6 0.0026, 17 0.0028, 7 0.0087; none latched; best 0.049 |

  The samples are not the same draws before and after: the schematic gained 11 transistor lines and lost 18, so a
  sample number names other mismatch values. Run-minutes (doc/ci_cost.py): 37.2 for the 44 runs (ss 20 samples
  13.9, sf 20 samples 19.3, sf and fs at −40 / 90 °C 3.9), with three runs side by side on the shared machine; the
  22 sf runs took 21.2 here, where the bench-cost entry above gives 14.5 for them on the layout before (54.2
  before the bench's rework, 46.3 in build/c1/sfmc).

The redrawn pump in the loop's configuration (signoff/norva.toml gives norva_cp its layout key again, commit
8543bc9: every bench and the loop simulate the merged extraction):
- What failed: the model's bandwidth at ss read 1.956–2.587 MHz (bw_max 2.5; tt 2.402–2.409, ff 2.072–2.260 MHz),
  with the loop bench's detector-and-pump gain near lock 1.359 / 1.430 / 1.193 at ss / tt / ff and static offset
  +6.34 / +11.66 / +23.99 ps at the logic's code 4 (run build/x/ext_all, `signoff sim signoff/norva.toml loop spur
  cp cp_trim cp_start cp_step noise model -j 3`). Cause: the trim table was generated from the spe bench on the
  pump's schematic (Kd 1.192 at tt), and the extraction's gain is higher (spe pd_gain 1.475 over its pulsed Icp at
  tt, Kd 1.342 over the DC Icp). Fix: the table regenerated on the extraction (`python3 rtl/gen_trim_table.py`, runs
  build/logic/sim/vco_tt, cp_trim_tt, spe_tt; the generator exits on the spe run at tt, whose static_phase reads
  20.02 ps there, a row judged at ss only, so the table was written from those three run folders with --logs):
  codes 2–4 in place of 3–5, one code lower at every residual. Model at ss 1.792–2.380 MHz and at tt 2.210 MHz,
  code 3 (run build/x/tab_model); the logic bench's 16 cases pass with the new table (`make logic`).
  Then the detector's extraction joined the pump's (its compact drawing, merged from its own round; norva_pfd
  drawn), which took the gain back down (model at ss on both extractions: gain 1.171 at code 4 with the table
  of before this round, codes 3–5). The table was generated again on both extractions (spe at tt: pd_gain 1.303 over 394.2 µA, Kd 1.167;
  run build/logic/sim/spe_tt, with the vco and cp_trim folders above, which the detector does not enter): codes
  3–5, entry for entry the table of before this round but for residual −1 (5, was 4) and +7 (4, was 3). The logic bench's 16
  cases pass with it.
- What failed: cp_trim_step read 999 at tt on the extraction (never settled; 0.660 / 0.890 µs at ff / ss; run
  build/x/ext_all): after the step 8 → 3 both UP and DN stayed 1.44 % off their new DC values to the end of the run.
  Cause: trapezoidal ringing, not the pump: i(vo) alternated between 279.2 and 271.3 µA from one 5 ns step to the
  next (the true 275.28 µA between them), and the trim input's source carried ±4.5 µA the same way, while every node
  voltage was steady to a fraction of a millivolt (run build/x/step_dbg, the bench's deck with its waveforms
  written). Fix: `.option xmu=0.45` in benches/cp_step.sp, as in the bias start-up bench: on the extraction
  cp_trim_step 0.713 / 0.842 / 0.651 µs at tt / ss / ff (run build/x/step_xmu), inside the controller's 1.5 µs
  trim settle.

- What failed: with both drawn blocks' extractions in signoff/norva.toml (the detector's compact drawing and the
  pump as drawn) and the table generated on them, the model's cold start at ff raised the lock flag at 14.933 µs but
  its phase error never stayed under 25 ps (row cold_lock prints 33 µs, limit 30), and run A settled to 40.75 ps at ff
  (row lock_corners, limit 25; tt 22.32, ss 21.79 ps). Cause: the detector and pump's static offset at ff, +30.92 ps
  (fb late) at code 4 in the model bench and +30.60 ps at the loop bench's lock point, against +15.66 / +9.78 ps at
  tt / ss (gain near lock 0.992-1.012 / 1.233 / 1.172); on the pump's extraction alone it was +24.28 ps at ff. Run
  build/x/pre2 (`signoff sim signoff/norva.toml loop model spur spe noise -j 5`), where every other row read met:
  bw 1.784-2.473 MHz, phase margin 59.42-61.14°, static_phase 7.97 / 12.90 / 12.18 ps at ss (pd_gain 1.321),
  ref_spur −77.48 dBc, jitter 0.322 ps, model_agreement 8.17-16.53 %, lock_typical 22.32 ps. Not mended: the
  steering that took the offset at ff to +8.47 ps on the pump's extraction took static_phase at ss to 14.998 ps
  with both extractions (next entry), so the two rows stand in signoff/pending with their figures.

- What failed: in the clean-clone CI run of 7ff303b the fault bulk_divider_swapped could not run: signoff refused
  the pump's extraction as "not an extraction of this cell" (the patch swaps the divider resistors in the
  schematic, and the extraction was the unpatched drawing's). Cause: with the layout key every bench simulates the
  extraction, which a schematic-only slip leaves as it was. Fix: the fault rebuilds it (`build = "make pex"`); the
  drawing reads its sizes from the schematic, so the slip is drawn too, and cp_margin reads −1 to −2.06 under it
  (`signoff run signoff/norva.toml --only faults`, build/signoff/norva/faults/bulk_divider_swapped).

One more attempt at the steering, on the redrawn pump (tried, not kept):
- Baseline, the extraction of the pump as redrawn (main 8543bc9; `signoff sim signoff/norva.toml model --corner
  tt|ss` in runs build/x/base_model_tt and base_model_ss; ff and spe at ss read from the main session's runs
  build/x/base_model_ff and base_spe_ss of the same commit): the detector and pump's gain near lock 1.431 / 1.359 /
  1.173 at tt / ss / ff, static offset +12.11 / +6.34 / +24.28 ps (fb late), overlap pulse 153.1 / 193.8 / 118.4 ps
  (trim code 4 at every corner); bw_max 2.409 / 2.587 / 2.260 MHz (over the 2.5 MHz row at ss), bw_min 2.402 / 1.956
  / 2.072 MHz; spe at ss 4.15 / 10.22 / 10.99 ps at out 0.45 / 0.85 / 1.25 V (static_phase 10.99 ps, pd_gain 1.466).
- Cause. Method: a scratch deck (build/x/scr/q.py, not committed) runs the model bench's own charge deck (detector,
  pump, filter, vctrl's capacitance, 5 cycles after 40 ns) at the corner's lock point and trim code, with a zero-volt
  source in series with each side's out switches and each side's nd switches, so that the charge of the UP and of the
  DN pulse are read apart; it gives the model bench's figures to the last digit (−13.93 / +3.41 fC at ∓19.94 ps, tt).
  At tt (code 4, Icp 303.8 µA, 0.909 V) the extraction's UP pulses brought 35.3 and 43.5 fC at 153.0 and 175.9 ps,
  its DN pulses 40.1 and 49.4 fC at 153.2 and 175.7 ps (46.5 fC due at 153 ps); the schematic's UP 44.3 and 52.1 fC
  at 156.4 and 178.2 ps, DN 46.5 and 52.4 fC. The charge grows with the pulse's width at 1.17 Icp (UP) and 1.36 Icp
  (DN) on the extraction, 1.18 and 0.89 Icp on the schematic; the detector adds its own 1.14-1.15 (22.9 ps of pulse
  difference for 19.9 ps of offset). Waveforms: the switch gates' edges took about 60 ps on the extraction (40 ps on
  the schematic); while they cross mid-rail both gates of a side are off (with an at 0.81 V and ap at 1.10 V a
  switch's nfet needs its gate above about 1.45 V and its pfet below about 0.25 V), the cascode's current runs into
  the drain node: an fell 60-70 mV at each edge and took about 100 ps to come back (on the schematic about 50 mV, back in about 80 ps),
  much of a 150-200 ps pulse. The charge a pulse loses against Icp·w shrinks as it widens: UP 11.2 fC at 153 ps and
  10.0 fC at 176 ps, DN 6.5 and 4.0 fC (schematic: UP 3.2 and 2.0, DN 1.0 and 1.7 fC at 156 and 178 ps), a gain above
  Icp. The drain nodes' own capacitance is not what sets it: with the extraction's capacitance removed by groups
  (gain / static offset at tt; schematic 1.127 / +3.7 ps): none on an and ap 1.365 / +6.9; none on the detector's
  ports up, upb, dn, dnb 1.304 / +7.4; none on the switch gates upl, upbl, dnl, dnbl 1.180 / +11.9; none on the ports
  and the gates 1.168 / +4.7. The gate nets' 29-32 fF of wiring, beside about 50 fF of switch gate and driver drain,
  slow the edges that open and close the switches; the ports' wiring slows the detector's own edges.
- Tried on that extraction with its devices edited (same decks, gain / offset at tt): switches twice as wide 1.817 /
  +22.9 ps (more gate on the same drivers); half as wide 1.322 / +4.9; all eight switches lvt (pfets at their 0.35
  µm) 1.263 / +11.0; drivers twice as wide 1.289 / +12.7 (the detector, with twice the load, gave 9 ps shorter
  pulses); switches and drivers twice as wide 1.368 / +22.6; two inverters a detector output, 4/8 then 16/32 µm,
  1.187 / +15.7; 8/16 then 24/48 µm (the detector's load as before), 1.131 / +6.9 at tt, 1.134 / +10.5 at ss, 1.008 /
  +7.9 at ff, with no wiring on the new nets. The schematic with drivers twice as wide reads 1.040 / +3.6.
- Switch placement (the reference "Design of a High-Swing, Low-Mismatch Charge Pump Using Super-Transistor
  Technique", Section II, Table 1): this pump steers at the cascodes' drains between two nodes held at one voltage
  (out and nd), so each cascode stays in saturation and its booster sees no step; the slow transition that Table 1
  gives the drain-switched pump is here the dead zone of the gates' edges, and it is the drive that the fix changes.
  A source-switched steering would put the switches under the gain-boosted cascodes, whose boosters (10-30 µA into
  1.8 pF) would have to follow every pulse, and it needs a second cascode and booster a side; a gate-switched one was
  the trim's former way and settled in microseconds (fourth round). Neither was tried.
- Circuit (commit de6f1f3): two inverters on each detector output, the first 8/16 µm (the detector's load as before),
  the second three times as wide; the UP side's two nfet switches lvt (ap sits about 0.2 V above out, where a
  standard nfet has about 0.15 V of overdrive with its body effect, so at mid-window the UP switches conducted
  through their pfets alone). Drawn: the steering core one row a side, each side's switches between the drivers of
  their gates.
- What failed: the first drawing of that core (the four first stages at the two rows' ends) put the trunks of up and
  dn, and of upb and dnb, side by side up to the top edge: 14.4 and 14.9 fF of coupling; the detector's pulses then
  differed by 17 ps for 20 ps of offset, and with standard switches the gain read 0.981 / 1.024 / 0.848 and the
  static offset +26.0 / +21.4 / +23.9 ps at tt / ss / ff (scratch deck). Fix: the DN row's first stages a quarter in
  from its ends: those couplings under 0.6 fF; gate nets 44-49 fF, first-stage outputs 23-31 fF.
- What failed: on the second drawing, with standard switches, 1.218 / 1.191 / 1.088 and +16.4 / +16.9 / +15.7 ps at
  the lock points, and at ss, code 8 (the spe bench's points) −2.3 / +15.2 / −4.7 ps at 0.45 / 0.85 / 1.25 V. Cause:
  the UP side's pulses still lost more charge than the DN side's (tt: UP 38.2 fC against 46.5 due at 153 ps, DN 44.3
  against 46.7), at ap's weaker switch. Tried on that extraction (gain / offset at tt unless named): gate nets
  without wiring 1.130 / +14.2; an and ap without wiring 1.242 / +13.4; UP pfet switches twice as wide 1.232 / +13.8;
  all four steering nfets lvt 1.105 / +15.6 (+18.5 at ss); the UP side's nfets lvt 1.150 / +11.7 (kept); with the UP
  pfets twice as wide too, ss code 8 −4.8 / +12.1 / −18.9 ps (1.25 V over); the UP lvt nfets twice as wide, ss code 8
  +2.9 / +14.4 / −0.3 ps but +20.1 ps at the ss lock point (code 4); the first stage's inverters re-ratioed (standard
  UP nfets: pfet 24 µm 1.300 / +12.2, nfet 5.5 µm 1.377 / +12.8, both stages' pfets 24 µm 1.394 / +14.5; lvt UP
  nfets, at ss 0.85 V against +14.4: pfet 18, 20, 12 µm +13.3, +13.6, +11.5 ps, and with 12 µm −13.8 ps at ss 0.45
  V): the offset moved 2-4 ps, not steadily with the ratio, and the gain rose with most of them.
- Result (commit de6f1f3; `make pex`, then `signoff sim signoff/norva.toml BENCH` on the extraction, runs
  build/x/s1_model_tt, _ss, _ff, s1_spe_ss, s1_cp (cp at tt, ss, ff with 20 samples each), s1_trim_ss, s1_start,
  s1_step, s1_spur_ss; `signoff run signoff/cp.toml -j 2`, run build/x/s1_cprun: SIGNOFF PASS; the machine was
  shared):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gain near lock (model bench, code 4) | 1.431 | 1.150 | 1.359 | 1.126 | 1.173 | 0.993 |
| the same pump's schematic (charge decks) | 1.127 | 1.042 | 1.078 | 1.015 | 0.907 | 0.937 |
| static offset at the lock point (ps, fb late) | +12.11 | +11.68 | +6.34 | +15.30 | +24.28 | +8.47 |
| overlap pulse (ps) | 153.1 | 153.3 | 193.8 | 193.8 | 118.4 | 118.9 |
| bw_max (MHz, max 2.5) | 2.409 | 1.974 | 2.587 | 2.183 | 2.260 | 1.945 |
| bw_min (MHz, min 1.5) | 2.402 | 1.968 | 1.956 | 1.645 | 2.072 | 1.785 |
| phase_margin (°, min 55) | 60.75 | 61.85 | 60.28 | 62.26 | 59.90 | 59.42 |
| cold_lock (µs, max 30) | 14.92 | 14.92 | 14.92 | 15.15 | 14.92 | 14.92 |

  spe at ss, out 0.45 / 0.85 / 1.25 V: 4.15 / 10.22 / 10.99 ps before, 4.44 / 14.00 / 4.38 ps after (static_phase
  14.00 ps, limit 15; pd_gain 1.466 → 1.253). Other rows after, on the extraction: cp_mismatch 1.283 % (ss sample
  19; limit 2); cp_margin 0.428 / 0.407 / 0.461 at tt / ss / ff, cp_margin_mc 0.397 (ss sample 16); cp_top_code
  1.617 % at ss (limit 2); cp_startup 1 at tt, ss, ff, −40 and 90 °C; cp_trim_step 0.874 µs at ss and 0.685 µs at
  ff, 999 at tt (below); ref_spur −75.41 dBc at ss (static offset 15.2 ps there); signoff/cp.toml: drc and lvs
  pass, pump_mismatch 1.283 % (ss sample 19), pump_margin_skew 0.339 / 0.401 / 0.490 / 0.535 (sf −40 / 90 °C, fs −40
  / 90 °C), pump_margin_skew_mc 0.328 (sf sample 16), the fault fault_layout_well still caught. The drawn pump: 971
  fingers with the dummies (947 before), merged into 194 devices (186).
- Not kept. On the pump's extraction alone the gain near lock came within 0.11 of its schematic's at tt and ss and
  0.06 at ff (0.27-0.30 before), bw_max held at every corner (it was 2.587 MHz at ss with the table of that time),
  and static_phase held at 14.00 ps (10.99 before); at the ss lock point the offset rose from +6.3 to +15.3 ps, and at
  tt and ff it fell (+11.7, +8.5 ps). With the detector's extraction as well (its compact drawing, norva_pfd drawn;
  this branch merged with it in a trial worktree, the trim table generated again there): bench spe at ss reads
  2.48 / 15.00 / 2.63 ps at out 0.45 / 0.85 / 1.25 V (14.998 ps, 0.002 ps inside the row; pd_gain 1.124; run
  build/x/spe_ss of that worktree), against 7.97 / 12.90 / 12.18 ps with the standard-Vt steering and one-stage
  drivers on the same two extractions. The better gain was not worth the static phase error's last 2 ps of margin:
  the trim table is generated from the gain measured on the extraction (the entries above), so the bandwidth rows
  hold with either steering, while static_phase has no such correction. The pump went back to the standard-Vt
  switches and one-stage drivers (the commit after this entry's merge).
- What failed, and was failing before: cp_trim_step at tt on the extraction prints 999. The step 8 → 0 leaves UP and
  DN swinging about ±1.1 % (207.5-212.3 µA about a DC value of 209.9 µA) 5 µs after the step, on both sides. The pump
  before this change, in the same deck run by hand (build/x/b_step_tt: the run folder of s1_step with the baseline's
  merged extraction), prints 999 for 8 → 0 and 8 → 3 (after: 999 and 1.114 µs); at ss and ff both settle. Cause:
  the bench's trapezoidal ringing, not the pump (the entry above on cp_trim_step: xmu 0.45).
- Open: with the kept steering the gain near lock on the extraction stays 0.3 above its schematic's at tt and ss
  (the table's Kd is measured on the extraction, so the bandwidth holds). The charge decks are a scratch tool
  (build/x/scr), not a bench. Also run on the tried steering: the noise bench at tt on the extraction, jitter 0.344
  ps (limit 1.5, bandwidth 1.974 MHz; run build/x/s1_noise_tt), and `make build` (supply 6.821 mA, 6.821 before).
  Not run on it: the loop bench (two-run substitute and model comparison), the model bench on the schematic.

The static offset at ff, a fourth attempt: where the UP side's charge goes (tried, not kept; no circuit changed)
- What fails: rows lock_corners and cold_lock at ff with both drawn blocks' extractions (signoff/pending). The spe
  bench's deck, run at tt and ff outside its row (`signoff sim signoff/norva.toml spe --corner tt,ff`, run
  build/x/exp/spe_base; ss: build/x/exp/spe_bss), prints the zero of net charge at code 8, signed (fb late
  positive), at out 0.45 / 0.85 / 1.25 V: tt −3.66 / +23.07 / −7.92 ps, ff −0.54 / +19.62 / −1.70 ps; at ss
  7.97 / 12.90 / 12.18 ps (the row's absolute figures; the signs at tt and ff from the same decks run again with
  the sign printed, build/x/exp/v_base_tt and v_base_ff). The error peaks in mid-window, where each side's
  transmission gates conduct through one device only (UP through its pfets, DN through its nfets).
- Method: variants of those decks with the extracted netlists edited (scratch scripts build/x/exp/mk*.py, not
  committed: the drawing was not changed), each run by ngspice in its run folder with signoff's own start-up file
  (without it, `ngbehavior=hsa` is off and every figure moves: a first round of the split drivers below read 10 ps
  at tt mid-window for that reason and was discarded).

| variant (edited extraction) | tt 0.45 / 0.85 / 1.25 V | ss | ff |
|---|---|---|---|
| as drawn | −3.66 / +23.07 / −7.92 | 7.97 / 12.90 / 12.18 (abs) | −0.54 / +19.62 / −1.70 |
| each switch gate on its own driver, make-before-break ratios (nfet gates: pfet 12 / nfet 4 µm; pfet gates: nfet 6 / pfet 8 µm) | −8.14 / +23.30 / −8.97 | −12.27 / +11.58 / −12.42 | −3.41 / +19.21 / −2.74 |
| the same, nfet gates pfet 10 / nfet 6, pfet gates nfet 5 / pfet 12 µm | −3.47 / +28.36 / −9.47 | −7.27 / +14.23 / −10.49 | −6.90 / +25.68 / −4.03 |
| the eight switches half as wide | −3.27 / +10.40 / +2.92 | −4.32 / +6.94 / +2.89 | −3.00 / +20.21 / −1.82 |
| the eight switches 0.75 times as wide | −4.53 / +17.67 / −2.38 | −7.92 / +10.22 / −8.43 | −2.27 / +27.13 / −1.65 |
| dummy switches on out, half the out switch (gate on the complement) | −15.49 / +18.95 / −9.26 | not run | −12.21 / +13.55 / −3.28 |
| the same, as wide as the out switch | −27.25 / +15.23 / −10.76 | not run | −23.70 / +8.35 / −5.08 |
| the detector's reset longer (10 fF on its NAND output) | −3.93 / +23.33 / −7.93 | not run | −0.54 / +18.83 / −1.02 |
| the same, 25 fF | −4.33 / +23.18 / −7.77 | not run | −0.72 / +17.90 / −0.70 |
| nd held at out by an ideal source through 1 Ω | +4.35 / +25.65 / −6.33 | not run | +3.02 / +20.12 / −1.43 |
| 50 pF more on each cascode gate (gp, gn) | −3.19 / +24.39 / −7.34 | not run | −0.10 / +20.95 / −0.66 |

  Not moved by: the two make-before-break sizings tried (the first leaves mid-window within 0.5 ps at tt and
  ff, the second moves it up), the overlap pulse's width, the dummy-node buffer's offset and speed,
  and the cascode gates' kick. Narrower switches halve the peak at tt and ss but not at ff; dummy switches move the
  whole curve down and trade the window's ends for its middle.
- Where the charge goes (build/x/exp/q_tt and q_ff: the same deck at fb offset 0, out 0.85 V, code 8, with a
  zero-volt source in series with each side's out switches and each side's dump switches; five cycles, 40–80 ns;
  q_ff's folder now holds the deck cut to 60 ns that wrote the waveforms below):
  pulses of 194.25 ps at tt and 165.4 ps at ff on both sides at the detector's outputs. Per cycle, the UP side
  brought 69.0 fC to out at tt against 85.9 due (442.0 µA into nd between pulses times the width): −16.9 fC; DN
  81.2 against 85.3: −4.1 fC. At ff UP 65.9 against 87.3 (527.6 µA): −21.4 fC; DN 82.5 against 86.8: −4.3 fC. The
  UP side loses about 40 ps of its pulse at both corners, the DN side about 9 ps. Waveforms at ff (one pulse, the
  deck's wave.txt): between pulses ap sits at 1.036 V with 525 µA into nd; at the pulse's start both UP gates
  spend about 20–40 ps where neither switch conducts (out 0.84 V: the out pfet needs upbl below about 0.3 V, the
  dump pfet is off once upl passes it), the out switch's current reaches half of Icp only about 85 ps after the
  detector's edge and peaks at 1.05 mA at 156 ps while ap climbs to 1.10 V; after the pulse ap rises to 1.148 V
  and is still 1.083 V 400 ps later, and the dump switch carries 700–750 µA for about 200 ps: the charge that
  ap's capacitance took at the pulse's start goes to nd, not to out. an moves from 0.772 to 0.669 V and is back
  in about 300 ps, with a smaller excess. Cause, as far as these runs go: ap's capacitance (the UP cascode's
  40 fingers of lvt pfet at l 0.35, twice the DN cascode's width at more than twice its length, with the four
  switches' drains and the node's wiring) times the rise that the gates' dead zone and the weak mid-rail pfet
  switch give it, released through the same weak switch in a time longer than the pulse. The make-before-break
  drivers change the gates' timing only, not the weak switch's slow release.
- Two more levers on the same decks. Per pulse at ff (fb offset 0, the three pulses of 40–60 ns; build/x/exp/q_ffb,
  q_ffc, q_ffpw2, q_fflvt): as drawn UP 66.1 and DN 82.5 fC; with 200 fF more on ap UP 62.3 fC (DN 82.4), about
  19 fC less per pF; with the UP pfet switches twice as wide UP 66.5 fC; with the UP nfet switches lvt UP 80.2 and
  DN 83.0 fC. The spe decks with the UP nfet switches lvt and the drivers as drawn (build/x/exp/v_lvtu_ss, _ff):
  ff −0.18 / +3.29 / −1.54 ps, but ss −8.72 / +20.85 / −11.94 ps (12.90 ps as drawn, limit 15): the switch that
  mends ff breaks the static phase row at ss, as the third attempt's drawing did by a smaller margin.
- Next, not tried: less capacitance on ap (a shorter or standard-Vt UP cascode at the booster's headroom), a lower
  UP switch resistance in mid-window that holds at ss as well as ff (the lvt UP nfets alone do not, above), and the
  half-wide switches for tt and ss with the top code's drop checked (cp_top_code). Each needs the drawing,
  `make pex`, the pump and loop benches at every corner and the trim table generated again; none is done yet, and
  the circuit and its drawing are as they were before this entry.

- What failed: the static offset followed the UP pfet switches' threshold (+9.5 / +16 / +31 ps at ss / tt / ff,
  design review R27): XSUOP and XSUDP sat in the vdd well, |Vtp| 0.84–0.98 V at out 0.85 V, so neither UP switch
  conducted while the gates crossed. Fix, kept: both in their own n-well on ap (the script already draws each
  finger in its own well on its bulk net, 1.4 µm apart), the UP nfets and the four DN switches 8 µm (mult 2 → 1),
  the UP pfets kept at 16 µm for the top code's drop. spe mid-window (out 0.85 V, 40 ps input edges, code 8, fb
  late positive) went from +23.07 / +12.90 / +19.62 to +10.81 / +6.05 / +20.57 ps at tt / ss / ff (d3a9f01).
  Not kept: the wells alone (static_phase 18.01 ps at ss), all eight switches 8 µm (cp_top_code 21.58 % at ss),
  lvt UP pfets (ff +13.46 ps but cp_top_code 3.29 %), skewed UP drivers (ff +26.7 and +43.3 ps).
  Still failing: ff mid-window stands 10 ps above tt's. Skewed UP drivers (a4, and nfet 16 / pfet 8 µm: 43 ps at
  ff mid-window) keep the dump pfet on while the out switches open. Next: wider lvt UP pfets (a7 with the top
  code's headroom back), or the UP dump pfet on a gate of its own.
- What failed: at fs (1.71 V, 90 °C) UP stood 4.50 % above DN (design review R31). Cause: not the DN side's
  headroom (DN flat at 406.7 µA, XMN3 saturated) but the off UP drain switch XSP3, an lvt pfet at l 0.35 whose
  |Vth| the kit puts at −0.04 V there: it passed 16.5 µA of its legs' current. Fix: XSP0–XSP3 and XSPR standard
  pfets at l 0.15 (2 nA/µm off at fs 90 °C). pump_mismatch_skew 0.043 / 0.406 % at sf −40 / 90 °C, 0.142 /
  0.535 % at fs (`signoff run signoff/cp.toml` on d3a9f01: every check passed, the verdict FAIL only because
  signoff/pending still held the row).
- What failed, not fixed: spe at fs 90 °C −54.37 / −11.82 / −31.17 ps (sf −40 °C +7.83 / +6.87 / +8.91; a scratch
  configuration of the pump's corners). Cause: the dummy-node buffer: nd stands 45 mV above out at 0.45 V (7 at tt),
  its lvt output pfet XBFOP at |Vth| 0.03 V, the summing cascode XBFC2 at 66 mV of Vsd. Next: the buffer's output
  pfet and its class-AB replicas off the lvt pfet, the summing cascodes' gate below pb.
- Recorded (design review R28, outside CI): the steering gate nets upl, upbl, dnl, dnbl read 1555–1576 Ω from
  driver to each switch gate on an extraction that keeps resistance (a scratch copy of layout/extract.toml with
  parasitics "rc"); 40–44 Ω is metal, the rest the finger's own 8 µm of gate poly, which Magic lumps at its middle.
  Each finger's gate is contacted at one end; no room for a second metal2 riser between the drain and source risers.
- What failed (the top code's UP headroom): at code 15 in mismatch samples at ss the pump missed 2 % (row
  cp_top_code_mc, bench cp_ends: 2.326 %, samples 24, 39 and 51 of 60; samples 1–20 read 1.71 % worst, so the
  specification's 20 samples do not show it). Cause: at 674 µA XSUOP drops 0.23 V, so at out 1.25 V ap (1.482 V)
  stands above rp (1.470 V): the UP cascode has 27 mV of Vsd, sp rises 39 mV and UP falls 1.2 % (nominal 1.12 %). A
  lower source drop (XRRP 31 or 25 instead of 39) takes the legs into triode: 0.83 / 1.06 %. Not fixed; four
  attempts, each drawn, extracted and run on spe at ss (scratch worktrees, not committed):
  1. XSUOP and XSUDP 24 µm at every code: nominal 0.08 %, but static_phase 33.3 ps at ss (code 3, 1.25 V; 34.8 with
     the UP drivers scaled with their load). On the extraction alone, unredrawn, the wider pfets move spe at 1.25 V
     from −4.8 to −11.6 ps (code 8) and from −14.9 to −22.2 ps (code 3): their channel charge, not the drawing.
  2. An 8 µm UP pair (XSUOT, XSUDT) switched in at codes 12–15 by k3 through pass gates from upbl and upl: nominal
     0.08–0.10 %, cp_trim_step 0.840 µs at ss, drc and lvs clean; spe at ss, code 8, mid-window +16.2 ps (the pair
     in the vdd well) and +28.7 ps (in wells on ap), against +5.9: upl and upbl gained 17–20 fF of wire. The same
     pair added to the extraction, off, without redrawing: spe at ss within 1.3 ps of the drawn pump's (14.34 ps
     with wells on ap, 15.66 in the vdd well, against 14.54).
  3. The pair driven by NAND gates of up, upb and k3, with the same NAND inputs, off, on dn and dnb: the top code
     met in the 60 samples (1.675 %). Five placements (three orders in the steering row, a row of their own, a row
     at the top) moved spe at ss, code 8, by −13 to +10 ps; none held static_phase at ss: code 8 read 15.5 and 16.4
     ps on two of them, and code 3 −20.7, −38.7 and −40.3 ps on the other three (the last two from one-point runs of
     the spe deck). Cause: the generator gives each net its metal4 trunk in the order of the nets' spans, which
     every added device or row moves: 130–860 fF of coupling between existing nets changes with each drawing (gn to
     nd, 33 fF in the drawn pump, is gone in four of the five), and the static phase at ss follows it.
  4. The pair and its NAND gates of attempt 3 in a row of their own at the top, the generator giving the other nets'
     trunks their order and columns as without it: 33–46 fF of coupling moved in three such drawings (one with the
     row just above the steering), upl, upbl, dnl, dnbl, gn and gp as drawn. With the loads on dn and dnb the top
     code met in the 60 samples (1.133 %); without them static_phase read 13.92 / 18.66 / 23.98 ps at tt / ss / ff
     against 16.14 / 14.54 / 26.28 (ss: code 3 at 1.25 V, −18.66 against −14.54). Cause: the detector's outputs. At
     ss, code 3, out 1.25 V, 10 fF more on up, upb, dn or dnb moves spe by −3.0, +2.0, +2.3 or −3.1 ps on the drawn
     pump's extraction (ap, nd and out under 0.2 ps per 10 fF); the gates' inputs (about 7 fF each) and wiring (9–12
     fF) add 16–19 fF to up and upb, the longer port trunks 3–4 fF to dn and dnb, and the pair with its gates added
     without wiring moves it −0.34 ps. The 0.46 ps of margin at ss is less than what one NAND input on up moves
     (about −2 ps).
  Next: margin in the static phase at ss first (the steering's own charge, row spe_tt_ff), then the pair of the
  fourth attempt. Its static phase spreads from −18.7 to +24.0 ps over the corners, wider than the ±15 ps window, so
  no shift of the detector's loads serves every corner.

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

Second round (design review R6, R13, R14, R17, R20):
- What failed: the bank switches saw up to 2.56 V when their bit was off (R14). Cause: the off nodes sat at vdd
  through 130 kΩ and the tank lifted them by about 0.6 V. Fix: the pull resistors go to a node that is the bit
  inverted between vss and a ladder tap at 0.5·vdd; the off nodes sit at 0.5·vdd.
- What failed: the first version of that fix drove the switch gates from the same 0.5·vdd-high node: the gates sat
  at 0.29–0.65 V, the off switches conducted in the swing's troughs and the oscillator stopped. Fix: the gate path
  is rail to rail from the bit; the pull node has its own inverter.
- What failed: with the off nodes lowered, the on switches became the worst devices: Vgd 1.886 V at tt (about
  1.97 V at 1.89 V). Fix: the gate driver's pull-up sits on the 0.92·vdd tap; Ron rises about 13 %. Row vco_stress
  (worst terminal voltage of the pair, tail and bank switches over a cycle): 1.645–1.792 V at every corner and
  both temperatures (was 2.19–2.56 V).
- What failed: `vm=N m=N` on the varactors stopped the oscillator. Cause: the kit's varactor takes vm as its own
  multiplier of capacitance, resistance and mismatch, so both gave N² units. Fix: `vm=N` alone (also the form that
  divides the varactor's mismatch by sqrt(N)).
- What failed: the slices' AC-coupled gates (130 kΩ bias resistors) relaxed with about 80 ns after each step, and
  the same time constant put a corner near 1.4 MHz into vctrl's impedance, inside the loop's band. Fix: 5 kΩ of
  linear poly; each costs about 1 % of the tank's loss.
- What failed: runs with res_high_po_0p35 on the slice gates, and with res_generic_pd as the temperature-tracking
  resistor, did not finish in 10 minutes (operating point by pseudo-transient). Fix: the generic
  sky130_fd_pr__res_high_po (w, l; linear body with its temperature coefficient) for both.
- What failed: the frequency drifted −70 MHz from −40 to 90 °C in one band (R6), about 0.5 V of control. Cause,
  measured at tt in band 8 at 0.9 V: the tail current rises 2.61 → 3.09 mA and the frequency falls about 47 MHz/mA
  (about −23 MHz); the rest (about −47 MHz) is the devices' capacitance rising with temperature, nearly the same
  absolute ΔC (about 74 fF a side) in every band. Fix: slice T, a varactor slice whose capacitance falls as the
  rest rises: 480 hvt units a side, AC-coupled by 3 pF, gates at vbb, wells on vp, a 1/5 copy of the i_vco diode's
  current (which rises with temperature) into 45 kΩ of high_po (positive temperature coefficient): vp 0.88 → 1.17 V
  over −40..90 °C at tt. Sizing runs (tt, band 8, 0.9 V): 100 units −52 MHz, 400 −24, 500 −6, 600 +4; 600 gave
  +33 MHz at ff and −6 at ss, so 480 balances the corners. The fixed MIM went from 354 to 72 fF to keep 4 GHz in
  band 7–8 at tt. Bench vco_temp: drift at the preset −9 (tt), −19 (ss), +22 MHz (ff); the 4 GHz control voltage
  of a band chosen at one end of the range lies within 0.754–1.070 V at the other end at every corner.
- What failed: vctrl's capacitance read with one 20 mV step fell from 0.68 to 0.21 pF at tt −40 °C once the ladder
  was stiffened. Cause: the ladder taps' recovery after start-up moves charge through the slices into vctrl in the
  measuring window. Fix: a step up and a step down 10 ns apart, and the mean of the two charges.
- What failed: after start-up the frequency kept moving for about a microsecond. Cause: as the swing builds, the
  AC-coupled slice gates' average moves (the varactors are nonlinear) and pulls charge from the ladder taps; vbb
  dipped 55 mV and, with the first ladder (xhigh poly, 265 kΩ), recovered with about 450 ns. Fix, partial: the
  ladder in linear high_po, 40 kΩ (45 µA). What remained is in the next round below.
- Not met, a design target (no row): the swing at ss 90 °C is 0.66 V differential peak in the 4 GHz band (plan
  ≥ 0.8 V; 1.05 V at tt). Cause: slice T's varactors add about a fifth of the tank's loss, and at ss the tail is
  headroom-limited (a ×48 tail gave 0.72 V for 9 % more power, not taken).
- Power at ff 90 °C: 7.52 mW against the plan's 7.2 mW.

Third round (the oscillator's settling after start; design review R21):
- What failed: after the tank starts, the frequency kept moving for 300–400 ns (within 1 MHz of final only after
  364 ns at tt, 378 at ss, 322 at ff), so every transistor loop run that starts the oscillator at t = 0 measured
  the drift, not the loop: the loop bench read 67.7 ps (tt) and 127 ps (ff) in run A and counted 31.981 (tt) and
  31.963 (ff) in run B. Cause: the tank's common mode falls about 0.2 V as the swing builds; the AC-coupled slice
  gates and the off bank nodes follow it at once and then draw their charge back through their bias resistors
  from high-impedance taps (vbb 9.4 kΩ with about 8 pF of coupling capacitors behind it, about 130 ns; bank
  nodes behind 130 kΩ). Not the varactors' rectified charge on vp (1–6 mV). Fix: vbb and vp driven by
  native-nfet followers whose gates an OTA holds at the unloaded references (the ladder's vbr; vpr, the former
  20 µA × 45 kΩ node with its 7.2 pF); vbs (0.5·vdd) from a tap of the follower's 40 µA sink; slice T's gate
  resistors halved (2.3 kΩ); the bank's bias resistors scaled with the bit (130/65/32/16 kΩ). Within 1 MHz of
  final after 24 ns (tt), 52 ns (ss), 20 ns (ff); vctrl's current in steady oscillation −0.2 to +0.1 nA.
- What failed: a stiffer ladder instead of a buffer (3× and 4× the current): still 162 and 124 ns. Cause: vbb's
  Thevenin resistance times about 8 pF stays tens of ns unless the ladder draws about 0.3 mA.
- What failed: the first OTA left vbb 19 mV and vp 41 mV below their references. Cause: the regular pfet loads'
  Vsg (1.38 V at 11 µA) put the input device in triode. Fix: lvt loads: offsets −0.4 and +0.9 mV at tt.
- What failed: with a 20 µA follower sink, vbb stayed 5.5 mV high for about 40 ns after start (a follower cannot
  pull its node down). Fix: 40 µA sink, 20 µA OTA tails, 0.5 pF on the follower gates.
- Costs and open: power 5.67 mW at tt, 7.88 mW at ff 90 °C (plan 7.2–7.5); the swing at ss is 0.59–0.60 V
  (plan 0.8 V); the followers' noise reaches the frequency through vbb (−393 MHz/V) and vp (+344 MHz/V): the
  noise budget counts it. The vco bench still reads its band points 10–16 MHz above the settled values (the
  gates return from the common-mode step in about 10 ns); the model's measurement takes the settling off.

Fourth round (the high-capacitance bands at ss; bench vco_hold, row vco_bands_hold; not mended):
- What failed: at ss bands 12–15 do not hold an oscillation started at 0.3 V; vco_hold fails 7 of 32 points
  (bands 13–15 at both ends, band 12 at 0.45 V; CI run of b82c0a2). The vco bench reads ten cycles within 5 ns, so
  vco_fmin at ss (3.593 GHz) is band 15's; band 11, the lowest that holds, reads 3.773 GHz.
- Cause: the tank's small-signal net conductance at ss 90 °C, 0.45 V, rises from −0.46 mS (band 8) to +0.33 mS
  (band 15): the coil's series loss Rs/(ωL)² (2.2 mS at 4.44 GHz, 3.3 at 3.59) and about 0.05 mS a bank unit,
  against a headroom-limited tail (AC probe at the bias point, build/x/ac).
- Attempts (6b960a8, reverted in b82c0a2): a third cross-coupled nfet pair (W 16) switched in on bands 10–15 held
  all 32 points (least swing 0.435 V; build/x/hold_c1), but off it adds capacitance that grows with the swing, so
  the bands fell 16–36 MHz at tt and ff and 5 at ss. Fixed MIM 54 fF: tt locked band 6 at 0.76 V, run A +23.1 ps
  (build/x/loop_c2). 46 fF: lock_corners 25.81 ps at ss (limit 25; CI of 6b960a8, stopped). One MIM cannot restore
  both corners. Next: a boost with no swing-dependent off capacitance, or static-offset margin at ss (spe_tt_ff).
- Found on the way: the pair's nodes made the vco bench's operating points print "out of range for cosh" at ss
  (cleared by .nodeset guesses); and a loop deck whose source stepping fails silently falls back to ngspice's
  transient operating point, which once left the bias off (vctrl 0.11 V for a .ic of 0.906 V; build/x/loop_c2).
  The loop bench retries with gmin stepping only after an error line; that guard is not in the project.

## norva_lf

- What failed: the filter's ratio b = C1/C2 fell to about 13–15 (design review R17). Cause: the varactors' wells
  load vctrl with their whole gate-to-well capacitance at loop frequencies, about twice the 0.5 pF planned.
  Fix: C2 drawn 1.25 pF (was 1.8) with the first compensated oscillator (0.90 pF on vctrl), then 1.13 pF once the
  oscillator's bias was buffered (vctrl's capacitance in oscillation 1.01 pF at tt 27 °C in band 7 at 0.85 V,
  0.83–1.20 pF over the corners and temperatures), so that C2 with vctrl's loads (about 0.10 pF of pump output
  and 30 fF of estimated wire) is C1/20 = 2.27 pF at tt.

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

Second round (the crossing ss, 1.71 V, −40 °C):
- What failed: the buffer's ckp stopped toggling at 4 GHz there (duty error 50 %). Cause: the CML tail was a 16×
  copy of i_buf, which falls to 34.8 µA there (73.3 µA at ss 90 °C), so the swing fell to about 0.6 V, too little
  for the converter. Fix: a loop holds the mean of the CML outputs (two 57 kΩ taps, 0.25 pF) at 0.75·vdd (four
  equal xhigh-poly sections), so the swing is 0.5·vdd whatever i_buf and the load resistors do: a 2.6 µA lvt OTA
  (3 pF, crossover near 10 MHz) drives a pfet into a 1/32 diode of the tail; i_buf only biases the OTAs. Duty
  error 0.76 / 0.78 / 0.78 % at tt / ss / ff and 0.63–0.87 % at the four crossings; supply 2.36 mA at tt (was
  2.26). A ±20 mV supply step at tt settles within 100 ns with one small overshoot (stability checked at tt only).
- What failed: the first revision drew 3.21 mA at tt. Cause: the loop's target was the divider's middle
  (0.5·vdd), so it set a 1.8 V mean drop, twice the current. Fix: the target after the first of four sections.


## Start-up of the bias, oscillator and dividers (review item C1)

- What failed: the first start-up run with the whole loop (detector and pump in, 10 ps steps) had not finished
  5 µs of a supply ramp after 28 minutes at tt. Cause: not isolated; without norva_cp and norva_pfd the same
  0.25 µs took about 20 s. Fix: the start-up run holds vctrl at the preset on the filter itself (.ic 0.5·vdd on
  both its nodes), leaves the detector out (off in start-up) and the buffer off (a load on the tank).
- What failed: the run printed 999 at tt. Cause: its count check divided two fb periods by one tank period (64
  where the chain divides by 32). Fix: one fb period over one tank period, held to 32 ± 0.1. The chain divides by
  32 while starting: fb 8.334 ns against 32 tank periods of 8.330 ns.
- What failed: the tank took over the dividers 2.0 µs after pd release at tt, and with larger steps it never
  started. Cause: the bench's `.option xmu=0.45` (set against the bias runs' trapezoidal ringing) damped the
  4 GHz tank numerically by about 16 % a cycle at 25 ps steps, of the order of the tank's start margin. Fix: the
  oscillator's start-up is a bench of its own (osc_start) with plain trapezoidal integration; the tank grows from
  12 µV to 0.7 V between 1.0 and 1.5 µs after release at tt.
- What failed: the run cost 11 minutes at tt with 25 ps steps from t = 0. Fix: steps up to 200 ps until 0.8 µs
  after release (the bias settles 0.85–1.75 µs after release at every corner, so the tank cannot start before),
  then a step pacer (a 4 GHz source on a capacitor, connected to nothing) and a 0.5 µV kick on the tank every
  50 ns (40 dB under its kT/C noise, so the start is not earlier than a real one); the run stops 3 µs after
  release or once fb is steady.
- Before the tank starts, the CML divide-by-2 runs on its own (near 4.6 GHz at tt, near the right rate at ss
  90 °C) and the TSPC chain counts it; the bench's count check rejects that, but the logic's frequency count
  would not, which is one more reason for the start wait.
- What failed: at ff 90 °C the run stopped in the supply ramp with "out of range for cosh" from a varactor and
  "timestep too small", at 84–493 ns depending on the step (200, 100, 50 and 25 ps alike, and without `uic`).
  Cause: ngspice's KLU chooses its pivots once, at zero supply, and keeps them through the ramp (it pivots again
  only on an exactly zero pivot); one Newton solve of the ramp came out as garbage, with 110 V to 3 MV across a
  varactor of slice A, B or T, and its cosh overflowed. No accepted time point had more than 0.85 V across any
  varactor, and Sparse 1.3 gives the same accepted solution within 0.34 mV up to 470 ns. Fix: the bench uses
  Sparse 1.3 (`.option method=trap sparse`): ff 90 °C 1.72 µs, ff −40 °C 1.48 µs, tt 2.06 µs (−40 °C) and
  2.17 µs (90 °C), the last three within 0.01 µs of the KLU runs (`signoff sim signoff/norva.toml osc_start`,
  schematic).
- Not met: at ss the tank takes over only 2.0–2.3 µs after release (it sits near 20 µV for about 0.75 µs after
  the bias has settled: a small start margin, with the swing at ss only 0.6 V) and fb's period still moves
  0.6 % per 0.25 µs at 3 µs, so osc_settle_us prints 999 at ss (both temperatures, KLU and Sparse 1.3 alike:
  CI's whole run of 2026-12-22). The logic's start wait (3.0 µs) is therefore not yet shown to cover ss.

Attempts 2 and 3 (review item C1; row osc_startup):
- What failed (attempt 1, read again at ss 90 °C on a probe deck: osc_start's circuit in one plain transient to
  4 µs with the oscillator's inner nodes saved, build/x/ss, schematic): the core of the bias runs from 0.6 µs after
  release and is settled by 1.3 µs; the tail's gate ng then follows through 130 kΩ onto 2 pF and the 40 tail gates
  with about 0.5 µs, so the tail's Vsg was 0.54 V at 1.7 µs after release against 0.69 V settled; the tank stayed
  near 20 µV until 2.2 µs, when Vsg crossed about 0.61 V, and grew to 0.4 V by 2.4 µs. Then slice T's well bias vp,
  which waits for vpr (20 µA from a copy of ng into 45 kΩ and 7.2 pF, 0.33 µs), was still rising 0.2 V/µs at
  3 µs after release, and through slice T's +344 MHz/V it moved fb's period 0.6 % per 0.25 µs. Two causes, both
  at ss: the start needed about 85 % of the settled tail current, and two slow bias nodes in series.
- The start margin, from the tank's small-signal admittance at the bias point (AC of the differential current
  into tp–tn, band 8, vctrl 0.5·vdd, buffer off; net conductance where its susceptance crosses zero, negative
  starts): attempt 1 −0.64 mS at ss 90 °C, −1.10 at ss −40, −1.64 at tt 90, −2.51 at tt −40, −2.50 at ff 90. At
  ss 90 °C the tail sits in triode (ts 1.565 V, Vsd 0.15 V): the pair's Vgs + Vsg use the supply, so the current is
  set by headroom, not by the mirror; 50 % more i_vco gave only −0.83 mS. Tried at ss 90 °C: tail ×48 −0.75 mS;
  pfet pair W 120 −1.20; nfet pair W 48 −1.57 (f0 −63 MHz); W 64 −2.31 (f0 −120 MHz); W 48 with tail ×48 −1.73.
  The wider nfet pair lowers the tank's common mode (0.84 → 0.79 V at the bias point), which frees the pfets and
  the tail, and its gm rises with it.
- Attempt 2: nfet pair W 32 → 48; the tail's filter resistor 130 → 33 kΩ (pole 0.6 → 2.4 MHz with its 2 pF; at
  ss 90 °C ng lags i_vco by 31 mV 1.5 µs after release, against 205 mV); vpr from 80 µA (4/5 of the diode) into
  11 kΩ with the same 7.2 pF (80 ns; vpr 12 mV higher at tt). With W 48 the net conductance at half the settled
  diode current is still −0.45 mS at ss 90 °C, so the tank starts early on ng's ramp. Probe deck at ss: the tank
  passes 0.6 V at 1.5 µs after release (90 °C), vp is within 33 mV of its final value at 1.9 µs and 3 mV at
  2.3 µs; tank 0.78 V (90 °C) and 0.72 V (−40 °C) at 3 µs, against 0.56 and 0.60 V.
- What failed: the first osc_start run of attempt 2 (build/x/osc_a2) printed 999 at tt 90 °C and ff −40 °C with
  the tank running at 1.03 and 1.22 V. Cause: the bench, not the circuit: while the bias starts, the dividers
  give runt pulses on fb, and at tt 90 °C one rose 0.96 ns after the last edge found; the search from 1 ns past
  that edge interpolated it again (0.04 ns before its from), so it was rejected and every later check stopped
  there (60 edges at every check to 4 µs). The probe deck's fb at tt 90 °C kept toggling. Fix: benches/osc_start.sp
  searches again from twice as far (2, 4, ... 64 ns) when the edge found falls before its from.
- Attempt 2's figures (`signoff sim signoff/norva.toml osc_start --corner tt,ss,ff -j 2`, build/x/osc_a2b,
  schematic): osc_settle_us 1.039 / 1.304 at tt (−40 / 90 °C), 1.441 / 1.562 at ss, 0.771 / 1.051 at ff: met.
  Oscillator bench (build/x/vco_a2 against build/x/vco_before, band near 4 GHz at 0.85 V): swing 0.60 → 0.74 V
  (ss −40 °C) and 0.59 → 0.83 V (ss 90 °C), 0.99 → 1.05 and 0.95 → 1.08 V at tt, 1.25 → 1.27 and 1.17 → 1.29 V at
  ff; vco_stress 1.780 → 1.803 V (ff −40 °C); fmax 4.296 → 4.230 GHz (ff −40 °C); overlap 44.7 → 38.4 MHz (ss
  −40 °C); Kvco at 4 GHz 3–10 % lower. What failed: vco_drift_high, 1.351 V at ss (limit 1.25): the drift over
  −40..90 °C at ss went from −14.5 to −38.5 MHz (tt −4.3 → −20.1, ff +26.1 → +14.3), and the band chosen cold
  (band 8) needs 1.351 V hot. Cause: the wider pair: its capacitance rises with temperature, and at ss the tail
  it frees rises more with temperature (oscillator current 2.14 → 2.85 mA against 1.84 → 2.37 mA); W 32 with
  the faster bias nodes alone drifts −16.2 MHz at ss. Jitter with attempt 2 (`signoff sim signoff/norva.toml
  noise --corner tt`, build/x/noise_a2, estimate from schematic sensitivities): 0.686 ps (limit 1.5, stretch
  1.1; 0.442 in CI's run of 097dbe9): the faster tail and vp poles pass more of the bias's noise. Not kept.
- Attempt 3: attempt 2's bias nodes with a narrower pair. First W 40: −1.13 mS at ss 90 °C; vco_temp
  (build/x/vt_n10, build/x/vt_n10b) ss 0.899–1.098 V (drift −29.8 MHz), tt 0.906–0.999 V (−14.6 MHz), but ff
  0.820–1.2502 V (+18.6 MHz, the band chosen hot read cold): vco_drift_high missed by 0.2 mV, not kept. Taken:
  W 32 (the pair of attempt 1) with attempt 2's tail filter and vpr, and the bench fix. The start margin
  at ss 90 °C stays −0.64 mS (about 85 % of the settled tail current needed) and the swing at ss stays near
  0.6 V; what changed is how soon the tail and vp follow the bias. A wider pair needs slice T (or the tail's
  temperature behaviour) retuned with it, so that the drift over temperature does not grow: the next step for the
  start margin and the swing at ss.
- Attempt 3's figures (schematic; the machine was shared, so run-minutes are high): osc_start (`signoff sim
  signoff/norva.toml osc_start --corner tt,ss,ff -j 2`, build/x/osc_a3) 1.019 / 1.300 µs at tt (−40 / 90 °C),
  1.517 / 1.565 at ss, 0.769 / 1.058 at ff: met (attempt 1: 2.06 / 2.17, 999 / 999, 1.48 / 1.72 in CI's run of
  097dbe9); the logic's start wait of 3.0 µs is 1.9 times the worst. vco_temp (build/x/vt_a3) 0.749–0.792 V at tt,
  0.768–0.878 at ss, 0.881–1.045 at ff (before 0.777–0.807, 0.799–0.892, 0.899–1.081). Oscillator bench
  (build/x/vco_a3, build/x/vco_a3ff, against build/x/vco_before): fmin worst 3.621 GHz (3.619), fmax worst 4.301
  (4.296), overlap worst 44.7 MHz (44.7), vco_stress worst 1.780 V (1.780); swing at the 4 GHz band 0.99 / 0.95 V at
  tt (−40 / 90 °C; before 0.99 / 0.95), 0.61 / 0.60 at ss (0.60 / 0.59), 1.25 / 1.17 at ff (1.25 / 1.17); the
  oscillator's current (tail, bias copies and followers) 2.84 / 3.37 mA at tt (2.78 / 3.30), 1.90 / 2.43 at ss
  (1.84 / 2.37), 3.74 / 4.26 at ff (3.66 / 4.17): the 60 µA more of vpr's copy.
- Not run for attempt 3: the noise bench (attempt 2's 0.686 ps had the same tail filter and vpr, with the wider
  pair), the model and loop benches (the oscillator's Kvco and vctrl capacitance at 4 GHz move by the figures
  above; the power of the loop rises by the oscillator's extra current, at most 0.07 mA at tt, under 0.13 mW).

## Benches of the dividers and buffer (design review R19)

- The divider and buffer benches biased their blocks from ideal current sources and drove them with ideal sines.
  Fix: `div` and `obuf` take their bias from norva_bias (its other outputs into their users' kit diodes) and drive
  the block from a driven tank: each side a sine behind the tank's loss resistance and capacitance (188 Ω in
  parallel with 2.1 pF, kit poly and MIM); `div16` keeps a kit clkbuf_4 driver (2.6 GHz must be reached at every
  corner). Rows div2_4p6, div2_3p5, div16_2p6 and obuf_duty met at tt, ss and ff.
- What failed: the buffer's bench ran 124 ns a frequency (221 s at tt). Its duty loops settle within 0.02 % of
  duty by 60 ns at tt, ss and ff (a trial reading the duty every 20 ns to 120 ns), so the bench reads eight cycles
  from 64 ns and stops at 68 ns: 110 s at tt.
- What failed: at the crossing ss, 1.71 V, −40 °C the `div` bench's 5.2 GHz margin trial did not divide, its
  measures found nothing and the run was voided. Fix: those measures are the bench's may_fail; a frequency that
  does not divide prints 0 and fails its row plainly.

## Logic (rtl/norva_ctrl.sv)

- What failed: the bank search always ended one band too fast, so every cold start took the fine count's step and
  a recount (17.7 µs to lock in the logic bench at tt). Cause: a successive approximation that keeps a bit when the
  128-cycle count is above 128 ends on the last band found too fast, 4 to 10 fine counts fast, beyond the half
  step of 3. Fix: the fine count starts on the next band, the first one not too fast (band 0 if none was too fast):
  13.4 µs to lock; the recount is left for the targets that fall in the threshold's 31 MHz.
- What failed: the Icarus reset test read every output unknown during reset. Cause: rst_n started at 0, so the
  asynchronous resets saw no edge. Fix in the bench: rst_n starts unknown and falls at power-up, as a real reset
  line does: 0 unknowns in 205 checks of all 23 output bits.
- What failed: with auto-recalibration written right after reset, the logic never recalibrated on loss of lock.
  Cause: the register block sits behind a two-stage reset synchroniser on clk62, so a write in the first two clk62
  cycles after rst_n rises is lost. Fix: documented in the register table; the bench waits three clk62 cycles.
- What failed: the bench's "band right" check failed at ss after a frequency step. Cause: it allowed half a step
  plus one count, but at ss the band step is 57 MHz (over 7 counts), so no band is within 4 counts; the logic's one
  step and recount were right. Fix: the check accepts the band nearest 4 GHz or one within a count of it.
- Icarus 13 accepts no array parameter: the generated trim table carries `localparam logic [3:0] TRIM_TABLE
  [0:15]` for Verilator, Yosys and d_cosim, and under `ifdef __ICARUS__` the same entries as one 64-bit vector;
  the RTL reads it through the macro NORVA_TRIM(i).
- Choices: every control output is registered (no decode glitches into the analog blocks); rdata is registered
  (one clk62 cycle after addr); clk62 is a ref-clocked toggle flop; the fb Gray counter has its own reset
  synchroniser on fb; lock needs 4 windows each within ±1 of 32 and their sum within ±1, so a steady slip of one
  count a window cannot flap lock on; loss of lock is the sum of (count − 32) since lock reaching ±2. In the
  bench, loss of lock falls at 1.5 cycles of true slip (the count is sampled half a reference cycle from fb's
  edge, so a count difference of 2 means 1.5 cycles).
- The Yosys check counts logic loops as latches: read_slang turns an incomplete always_comb into a loop rather
  than a latch cell. Ten slips were planted on copies while the bench was built; the nine that break behaviour
  (sampling fb on the wrong edge, losing lock at 3 counts, ...) were caught; the tenth (the search change above
  undone) still locks, later.
- The trim settle (design review R23): S_TRIM writes the code and holds the preset on and the detector off for
  TRIM_SETTLE = 94 clk62 cycles (1.5 µs) before S_PFD; the pump's row cp_trim_step allows 1.0 µs (worst 0.764 µs
  at ss on the schematic, bench cp_step). Manual mode set during a search goes through the same settle with the
  override's code. The bench checks at every PFD start that the last trim change is at least the settle ago, and a
  case sets manual in the middle of the search. With S_TRIM going on at once (a copy of the logic, tests not
  committed) 17 checks failed in 13 of the 16 cases; with the settle, 0 (`signoff sim signoff/norva.toml
  logic`).
- What failed: the first form of that check (`always @(trim) t_trim = $realtime;`) never fired under Verilator,
  though the same block with a $display in it did. Cause: not traced into Verilator's scheduling; a block of one
  assignment on a level event is the shape that it may treat as combinational. Fix: the check samples trim and
  pfd_en at clk62's falling edge in one clocked block.

## The model and the loop bench (benches/loop.py, model/)

The first loop's stand-ins (model/behavioural.spice) are removed; the model of model/ replaces them: the oscillator
and dividers as one Verilog-A excess-phase model, the filter in Verilog-A, an XSPICE detector, a behavioural pump
and the SystemVerilog logic through d_cosim, every parameter measured at the corner by the same script.
- What failed: a staircase of control voltages in one oscillator transient read band 8 at 0.85 V 5 MHz below a run
  held at 0.85 V. Cause: the slices' gates (then behind 130 kΩ) relaxed over tens of ns after each step. Fix: one
  run a point, each from its own operating point.
- What failed: an oscillator held at a fixed control voltage is not settled where a tuning point is read (2–4 ns):
  at tt it fell 32.8 MHz with 149 ns; at ff a steady 60 kHz/ns over 100 ns. Fix in the model: the bench holds the
  band nearest 4 GHz near its lock point, fits the settling and gives the model's oscillator the same settling from
  its start (design review R21). The circuit's side of it is in norva_vco's next round.
- What failed: model_agreement in CI's whole run: 36.8 % at tt, the three corners 25.1–36.8 % (limit 20 %). Two
  causes, found by rerunning the model's twin of run B (tt, run folder of `benches/loop.py --mode split`):
  (1) the twin's starting phase left out the open-loop frequency offset that run B starts with (1.45 MHz at tt
  after the preset's correction), so the twin began 75 ps behind instead of 100 ps; with that term the same twin
  read 25.0 %; (2) after its fast settling the oscillator rises a further 1.2 MHz with a time constant of about
  0.1 µs (held 400 ns at tt: +0.7 MHz from 50 to 400 ns), which the single term fitted over 60 ns did not carry;
  in run B that is a frequency ramp that drives fb early, so the transistors undershot to −48 ps and the twin to
  −31 ps. Fix: the twin's phase carries the offset; the settling run holds 240 ns and fits a fast term (5–40 ns)
  and a slow one (40–240 ns, τ up to 1 µs); the same twin with the slow term read 12.5–13.8 % at tt.
- What failed: with the 240 ns hold, vctrl's capacitance at tt read −0.18 pF. Causes: the steps came at 0.76 V,
  the lock point of the unsettled curve (0.3 V below the settled one), and the current into vctrl drifts and
  carries the dividers' 125 MHz kicks, which 10 ns windows do not cancel. First fix: a run of its own at the
  settled lock point, 20 mV up and down over 16 ns windows (two divider periods) from 80 ns, the drift read before
  the step taken off. It read 1.03 / 0.94 / 1.59 pF at tt / ss / ff, and a current into vctrl of +749 / −99 /
  −479 nA.
- What failed: with that run, run A at tt read 25.3 ps (lock_corners' limit is 25 ps) and model_error_pct 29.6 /
  15.3 / 33.9 % at tt / ss / ff. Cause: the current into vctrl was not a current but the part-cycle residue of
  the wells' 4 GHz current (microamperes) in windows of fixed length: it moved ±1 µA from one 8 ns window to the
  next at tt and ff. As a constant current into vctrl in the model it is a static offset of iq·T/Icp (18 ps at tt),
  and the capacitance at ff was off by a third. Fix: every window starts on a tank crossing and spans 64 tank
  cycles (whole 4 GHz cycles and two divider periods), the step down 20 ns after the step up: +6 / −5 / +4 nA and
  0.97 / 0.87 / 1.22 pF on the same runs, whose model twins then read 16.2 / 13.6 / 15.8 %.
- What failed: the band table and tuning curves sat 15 MHz (tt) and 27 MHz (ff) off the transistors at the lock
  point: run B's open-loop probe moved the preset 0.11 V and 0.16 V, and the model's cold start chose its band on
  the shifted table. Cause: each tuning point is read over tank crossings 6 to 15 (1.5–3.8 ns), and the settling
  left there was taken as the fast term extrapolated back from 5 ns, which overstates it (45 MHz at tt and 75 MHz
  at ff, where the settling run itself reads 27 MHz and 45 MHz). Fix: the settling run reads the frequency over
  the same crossings, and that less its settled frequency is taken off every point; run B's first probe then lands
  within 1 MHz at tt and ss, and needs no second one.
- What failed: the detector-and-pump charge runs stopped with "Timestep too small" at the ninth edge with offsets
  of ±25 ps; at ±20 ps they run. Cause not found (the two clock sources' breakpoints 25 ps apart). Fix: ±20 ps,
  and the bench tries ±21 and ±23 ps before it fails, saying so in its log.
- What failed: OpenVAF refused `parameter real tab[0:3]` (no array parameters) and the name `edge` (a keyword).
  Fix: 16 scalars a table, selected by one analog function of the smooth band bits.
- What failed: the model's cold start settled into a +6/−14 ps limit cycle instead of its 2 ps static offset.
  Cause: the detector's adc_bridge reads fb only at the analog time points, and steps of about 20 ps crossed fb's
  edges. Fix: the oscillator model bounds the time step ($bound_step) to a quarter of the time left to fb's next
  rising edge, down to 0.5 ps: the tail is then steady (2.03 ps against the measured 2.24 ps offset at tt).
- What failed: the model's operating point was singular at the filter's inner node, and with the oscillator's
  current into vctrl added it put vctrl at tens of kV. Cause: vctrl is fed only by current sources and capacitors
  at DC. Fix: a 1 TΩ DC path in the pump model, and that current starts from zero at the operating point.
- What failed: the oscillator decks at ss and ff printed "Error: ... out of range for cosh" once slice T was in.
  Cause: Newton's first source-stepping iterations threw the new varactor gates far out. Fix: .nodeset guesses for
  the varactor gates and vp (0.5, 0.61, 0.92 of vdd).
- Found: the detector-and-pump small-signal gain read about 1.5 (tt 1.54, ss 1.50, ff 1.57 at ±20 ps), not the
  first loop's 1.13; run B on transistors agreed with the model at that gain over the first 10 cycles of a 100 ps
  step. The curve behind it is in norva_cp's next round.
- Found: the oscillator puts a current into vctrl in oscillation (+0.3–0.47 µA at tt, 14–68 nA at ss and ff on the
  second-round oscillator): about 5 ps of static phase error at tt at the pump's gain. The model carries it.

- Recorded (design review R21), schematic, 2026-12-22: the full transistor loop, all nine blocks from the logic's
  band and trim and a 250 ps error, 1 µs (`benches/loop.py --mode full --settle 1e-6`), ends at 5.25 / 15.55 /
  4.44 ps at tt / ss / ff (under 25 ps from 544 / 768 / 472 ns; at ss still rising from its −52 ps undershoot);
  run A, its substitute in the sign-off run, reads 15.15 / 17.42 / 22.35 ps. At ff run A holds near −23 ps from
  640 ns on: its oscillator's slow settling term, fitted over 240 ns with τ at the fit's 1 µs limit, is a
  frequency ramp of about 2.4 MHz/µs through the run, which a type-II loop follows with a steady error (about
  13 ps by the loop's equations); the transistors' own ramp ends sooner. Not checked further. The three full runs
  cost 42, 39 and 62 run-minutes.
- Cost, read from CI's whole run on a clean clone (8 cores, other runs on the machine at the same time, so the
  figures are high): the model bench 18.7 / 14.8 / 20.9 and the loop bench 33.7 / 30.2 / 37.3 run-minutes at tt /
  ss / ff, the noise bench 25.6 at tt, each measuring its corner's blocks itself; by the spans of their run
  folders, the pump bench about 80, osc_start 54, the oscillator 40 and the three faults 27. The whole run took
  72 minutes, and its roughly 400 run-minutes are twice the 200 aimed at for a 2-core machine: not yet cut.

- What failed: the model took the detector and pump's gain and static offset from a charge deck at trim code 8,
  while the trim table puts the loop at codes 3–5 (design review R24). Fix: the charge deck runs at the code that
  the trim table gives for the band and residual of the logic's search on the settled table; the model's cold start
  is checked to choose that code (the deck runs again at the logic's code otherwise). At tt: code 4, gain 1.125,
  static offset +5.18 ps at 0.936 V (build/x/loop_tt); the model's rows, cold start, run B's twin and the noise
  budget carry it.

- What failed: the lock rows passed on run A stopped at 1.07 µs with its error still rising 0.1–0.5 ps a cycle
  (design review R30; run on to 3.07 µs it settled at 27.2 / 29.0 ps at tt / ss, limit 25), and the model's offset
  at ss sat 19 ps below it. Causes: a fixed run length; and fb's edge: the charge deck and the spe bench drove ref
  and fb through equal clock buffers, while run A's fb was the oscillator model's tanh edge (35 ps 20–80 %) and the
  real divider's is 53 ps at tt (ref 51 ps), so each deck's offset depended on the detector's threshold. Fix: run A
  runs until its mean error over 10 cycles moves under 1 ps in 0.5 µs (2 µs, then 4 µs; past that
  run_a_settled = 0 fails row lock_settled); the charge, spur and spe decks take fb from norva_div16 clocked at
  2 GHz and ref from the clock buffer as the loop does, and the oscillator model's edge (wedge) is set to the
  divider's measured rise (ref 51, fb 49–53 ps 20–80 %). spe runs at code 8 and at 3, the trim table's lowest.
  On a3b7a45 (the redrawn steering, R27; `signoff sim signoff/norva.toml loop --corner C`): run A settled at +10.57
  / +18.01 / +18.25 ps at tt / ss / ff (ss only after 4 µs), the model's offset +6.48 / +4.76 / +14.92 ps at code 4.
- Open: at ss run A's error rose from about 0 to +18 ps between 1.26 and 1.6 µs at a steady control voltage
  (0.878 V), which points to the detector and pump's charge balance moving on a microsecond scale that the
  model's 80 ns charge runs do not see; not shown, cause not found (a 2.2 µs charge run at ss was stopped unread for CI's time). The bench's log says so when
  the two are over 5 ps apart.
- What failed: run B's first probe at ss stopped in its operating point ("out of range for cosh" 16 times, then
  "Transient op failed") once the UP switches had their own wells. Cause: source stepping (`gminsteps=0`) threw
  the varactors' gates out on that netlist. Fix: a deck whose operating point fails that way runs once more with
  ngspice's gmin stepping, and the log says so; the probe then converged with no message.
- Not done: the trim table generated again from the pump as now drawn (Kd 1.134 against the table's 1.167) moves
  some residuals' codes by one (residuals −8 to −3 from code 5 to 6, 0 from 4 to 5, 2, 3 and 6 from 3 to 4; rtl/gen_trim_table.py
  on the tt runs of a3b7a45); the loop runs above use
  the committed table, whose bandwidth and margin rows are met.

## CI cost (design review R26)

The specification aims CI at 30 minutes, and a run past 120 minutes does not land; the target taken is at most 200
ngspice run-minutes for the whole CI with no single ngspice run over 15 minutes. Run-minutes are summed from the run
folders by `doc/ci_cost.py` (each ngspice run's log time less its deck's time).

Before, by bench: the clean-clone CI run of 87448f2 (8 cores, about 450 run-minutes, 85 minutes wall; the review's
sums from its run folders, design review R26). Corners are given where that run's figures named them.

| Bench | Run-minutes | Runs |
|---|---|---|
| loop | 115 | 3 corners (39 minutes wall at ff) |
| osc_start | 62 | 6 (3 corners × −40/90 °C) |
| cp (signoff/norva.toml) | 57 | 63 (3 nominal, 60 samples) |
| model | 51 | 3 |
| vco | 48 | 6 |
| faults | 34 | the filter slip reruns the model at 3 corners |
| signoff/cp.toml | 28 | 23 |
| noise | 21 | tt |
| the rest | under 10 each | |

Where the loop bench's time goes, one run at ff of 87448f2's bench (`signoff sim signoff/norva.toml loop --corner ff`,
build/t0/loop_ff, on a machine shared with other runs, so the times are high): the measurement took 52 run-minutes
(16 bands at the preset, 24 curve points, a 240 ns settling run of 24 minutes and a 120 ns capacitance run of 7, both
at 5 ps steps, the charge runs), the cold start 0.4, run A 7.5 (two probes and 1.07 µs); run B's first open-loop probe
(100 ns, all nine blocks) took 8.3 minutes, and the bench reached its 60-minute time-out during run B's second
probe. One step of the whole transistor loop costs 20–25 ms there, one of the oscillator's decks 15 ms, and each
deck's operating point (source stepping) 6–37 s.

What was cut, and what each cut left unchanged:
- The model, noise and loop benches measure only what each uses (`benches/loop.py`):
  - the bands at the preset are read as the logic's search visits them, then those within 80 MHz of 4.000 GHz once
    settled and the curves of the bands that can hold 4.000 GHz (widened while an end band still can); the model's
    oscillator takes the bands not read from 1/f² linear in the code, and the cold start is checked to visit only
    bands that were read (it reads and runs again otherwise). At tt: 6 bands and 4 curves, against 16 and 5.
  - the settling run and vctrl's capacitance are one run: the capacitance steps come after the settling (240 ns for
    the loop bench, whose run B comparison needs the slow term; 80 ns for the model and noise benches, whose rows
    need the settled table and the capacitance), held within about 0.07 V of the settled lock point, at 10 ps steps.
    Checked at tt, band 7 held at 0.93 V for 240 ns: 10 ps against 5 ps steps read the slow term −1.125 against
    −1.151 MHz (τ 100 against 111 ns), the settling taken off the curves 27.79 against 28.03 MHz and the capacitance
    1.022 against 1.020 pF (build/x/s10, build/x/s5). At ff the capacitance after 80 ns at 10 ps steps read 1.220 pF
    (band 6, 0.911 V), after 240 ns at 5 ps 1.208 pF, and the former separate run 1.209 pF (band 5, 0.939 V)
    (build/x/e2, e3, t0/loop_ff).
  - the noise bench runs no cold start: the band and trim are the logic's search and fine count on the settled
    table, as the spur bench takes them. Jitter at tt 0.4453 ps (was 0.452), 18.0 run-minutes (build/x/noise_tt).
  - only the vectors read are saved. KLU in place of Sparse 1.3 gave an oscillator point at ff the same frequency to
    ten digits 10 % sooner, and 20 ns of the whole transistor loop took 80 s with KLU and saved vectors against
    101 s (build/x/klu, build/x/kb); but the oscillator bench with KLU stopped at tt −40 °C with "out of range for
    cosh" (helper run x_vco), so the benches stay on Sparse 1.3.
  - runs A and B (with the model's twin) go side by side.
  - The model bench at tt: 12.95 run-minutes, 9.0 minutes wall (build/x/model_tt2), rows bw 1.913–1.927 MHz,
    margin 62.3°, cold start 13.435 µs; at ss and ff 10.49 and 12.07 run-minutes (against 14.8 and 20.9 in the
    last CI), bw 1.604–2.131 / 2.010–2.109 MHz, margin 63.3 / 60.6°, cold start 13.570 / 13.435 µs
    (build/x/f_model). The spur bench at ss, on the moved search code: −80.34 dBc as before, 8.4 run-minutes
    (build/x/f_spur). The loop bench at tt: 56.4 run-minutes, 48.4 minutes wall
    (build/x/loop_tt): measurement 13.4, run A 4.9, run B 37.8 (two probes and the 389 ns closed run, whose one
    ngspice run took 25 minutes); lock 10.26 ps, count 32.00157, correction 1, power 14.00 mW, model_agreement
    17.73 %.
- The pump bench (benches/cp.sp; norva_cp, Bench cost): 8 operating points a run instead of 55, the states carried
  by two transients. Run-minutes on a shared machine: tt/ss/ff 2.5 → 0.8, ss 20 samples 19.0 → 5.7, the
  extraction's sf −40 °C 2.0 → 0.5 and its sf 20 samples with ±temperature 54.2 → 14.5; one run alone 3.1 times
  (schematic, tt) and 3.4 times (extraction, sf −40 °C) cheaper, short of the aim of 4: the latch test's releases
  had to grow from 2 to 5 µs, since 2 µs called four slowly settling samples latched.
- Not cut, and why: run B stays all nine blocks at 5 ps steps for 320 ns after a 60 ns lead (design review C2 asks
  at least 300 ns for the comparison; the tool notes 50 steps a tank cycle), so its closed run is one ngspice run
  of about 14 minutes on a quiet machine and 25 on a loaded one, over the 15-minute aim, and the loop bench alone is
  about 40–55 run-minutes a corner. Ways left: the open-loop probes folded into run B itself (a stopped transient
  can take new source waveforms and resume, tried on a small deck), which saves 100–200 ns of the 480–580; run B
  at 10 ps steps with the model's twin on the same steps.
- What failed, second session: the open-loop probe folded into run B. The run stopped itself at a set time, read
  fb's period from its own edges in the control script, moved the reference (`alter @vref[pulse]`) and the
  detector's start (`alter @ven[pwl]`) and resumed: one ngspice run in place of the probe and the closed run. At
  tt (`signoff sim signoff/norva.toml loop --corner tt`, machine shared at a load of 6–8) run B took 21.4 and 17.3
  run-minutes against about 28–38 before, but model_agreement read 20.91 % (period read at about 80 ns, detector
  on at 93.5 ns; build/b1/loop_tt) and 25.31 % (period read at about 56 ns, detector on at 69.5 ns, the twin's
  frequency referred to the time the period was read; build/b2/loop_tt), against 17.73 % with the separate probe;
  the row's limit is 20 %. The transistors' undershoot was the same in both (−31 ps by 360 ns), the model's moved
  (−16.9 and −13.6 ps). Cause: the twin takes its frequency from the transistors' open-loop period and the model's
  settling terms; one fine part in 10⁵ of frequency (0.1 MHz at 4 GHz) moves its response by about 3 ps, so the
  period must be read within a few ns of the first compared edge, as the separate probe reads it (its edges 1–2
  after the lead, then the detector on at the next edge). A folded run must stop before the detector starts, which
  puts 12–20 ns between the two. Fix: not kept; run B keeps its separate probe. What the comparison also shows: the
  transistors undershoot about twice as deep as the model in every run (−27 to −31 ps against −13 to −17), so the
  model lacks a lag that the transistors have; the pump's UP servo (design review R23, 25° margin) and the
  oscillator's response to vctrl's steps are where to look.
- What failed: the loop bench at tt read model_agreement 17.73 % (13.63 % in the last CI run). Checked by rerunning
  the model's twin on that run B with one parameter changed (build/x/twin): the detector and pump's gain 1.09
  in place of 1.125 16.68 %, vctrl's capacitance at the lock point (0.97 pF) 18.33 %, a slow term of −2.0 MHz 14.82 %; the
  transistors undershoot to −26.7 ps by 384 ns and the model to −14.1. Cause not found; the row holds (limit 20 %).
  At ff the same bench read 18.84 % (15.93 % in the last CI), lock 1.21 ps, count 31.99983, correction 1, 65.4
  run-minutes and 55.5 minutes wall, run B 42.6 (build/x/f_loop_ff): the row is met with little margin.
- Third attempt (aim: the model, loop and noise benches 30 % cheaper together, every row figure equal). Cut, in
  `benches/loop.py`: (1) the loop and noise benches read tuning curves only of the bands they use (the settling band,
  the band nearest 4.000 GHz once settled, which gives the model's curve shape, and the band of the logic's search;
  the cold start's band is read and the cold start rerun if it is none of them) and skip the reading of every band
  within 80 MHz of 4.000 GHz that only the model's rows need; the loop bench no longer prints bw_min_mhz, bw_max_mhz,
  pm_min_deg and the f3db figures (the model bench's rows; its band lines and cold start stay, printed for reference).
  Oscillator points at tt 22 → 8 (loop, noise), at ff 26 → 13 (loop). (2) The pump's dc operating points run without
  the direct try and with 12 iterations a gmin step (`noopiter itl2=12`, as the cp_trim bench): 46165 → 25471
  iterations, 27.7 → 13.3 s alone at tt, every current within 5e-11 of its value (/tmp deck pairs, not kept).
  Figures, before → after, all equal to every printed digit: loop at tt (build/x/loop_tt_before, loop_tt_after)
  lock 10.946 ps, count 32.00108, correction 1, power 13.996 mW, model_agreement 18.97 %; loop at ff
  (build/x/loop_ff_after against the clean-clone CI run of 097dbe9, the same bench) 1.210 ps, 31.99983, 1, 16.737 mW,
  18.84 %; model at tt and ff (build/x/model_before, model_after) bw 1.9104–1.9292 and 2.0103–2.1087 MHz, margin
  62.718 and 60.550°, lock 13.435 µs; noise at tt (build/x/noise_before, noise_after) jitter 0.4418 ps and every
  source. Cost: not met. Run-minutes (doc/ci_cost.py), tt before on a machine at a load of about 4, the after runs at
  a load of 8–12 on 8 cores: loop tt 26.1 → 38.8, loop ff 35.8 (CI) → 48.4, model tt+ff 10.8 → 15.2, noise 8.9 → 13.1.
  At the same load (each after run plus the points it skipped, costed at its own mean oscillator point) the cut is
  about 5 % (loop tt, 41.1 → 38.8), 3 % (loop ff, 49.9 → 48.4; pump_dc 53 → 18 s), 16 % (noise, 15.6 → 13.1) and
  only the pump's dc run in the model bench (pump_dc 24–29 → 16–22 s). Cause: run B and its probes are 65 % of the
  loop bench (tt before: closed run 13.6, probe 3.3 of 26.1 run-minutes) and 80 % of it at ss and ff with the
  second probe, and none of the four ideas moves them without moving run B's start: (a) a preset corrected by the
  fitted settling at the probe's time would land run B's first probe within 2 ps at ff (0.951 V read, the settling
  terms −2.2 MHz at 72 ns, the transistors −1.15 MHz) but starts run B 0.75 MHz fast instead of 0.01 MHz, so every
  figure of run B moves, and at tt as well; (b) a shorter second probe must still reach the first compared edge plus
  three cycles (about 93 of its 100 ns) for the drift that correction_sign reads.
- What failed, third attempt: starting each oscillator point from a solved point's node voltages (every node of band
  8 at the preset as .nodeset for the later points of the same run). At tt it held every frequency to all ten digits
  and cut a point's operating point from 1000–2100 Newton iterations to about 10–50 (6.5 → 5.3 s of analysis). At
  ff (−40 °C) band 4 at 0.945 V and band 5 at 0.45 V did not converge from band 8's point, and source stepping with
  those nodesets held then failed after 262 and 274 s ("out of range for cosh", then timestep too small), against 9 s
  from nothing (run /tmp, not kept). The settling run started from band 8's point converged to a slightly different
  point, and its 280 ns carried it into the slow term (−1.108 → −1.109 MHz) and run A's lock error (10.946 →
  11.079 ps; build/x/loop_tt_after_guess). Not kept: the design notes' earlier finding, that guesses land at some
  corners only, holds for whole solved points too.
- Also measured: the operating point of run B's probe deck takes about 5 s (1257 iterations) of its 3–6 minutes, and
  band 8's operating point as a partial .nodeset (oscillator, bias, dividers, buffer) did not spare its source
  stepping; the charge deck's operating point is 1385 of its 26296 iterations. Neither is worth a cut.

The spe, obuf and cp_trim benches (`signoff sim signoff/norva.toml spe obuf cp_trim --corner tt,ss,ff -j 3`,
build/x/small_before and build/x/small_after, machine shared with other runs at a load of 5 to 9): 27.0 run-minutes
before, 19.5 after; by corner spe 5.5–5.8 → 4.4–4.8, obuf 2.6 → 1.2–1.5, cp_trim 0.6–0.8 → 0.5–0.6. The load rose
between the two runs. At tt with the signoff header and ngspice run directly (build/x/exp/P_*), the old and new
decks took spe 324 → 217 s and obuf 169 → 75 s (each pair side by side), cp_trim 50 → 24 s (one beside each pair).
- spe: the run at dly 0 comes first, and the sign of its charge picks the run at −20 or +20 ps; the third run fed no
  figure (pd_gain reads only the last pass's three runs), so 9 runs in place of 12, and every zero comes from the
  same two runs as before. Only i(vsense), v(ref) and v(fb) are saved, each run's plot is dropped once read, no
  initial solution is listed, and each run ends at 80 ns with its window. The 1 ns run for Icp (1.9 pC of one sign)
  takes 50 ps steps. Unchanged: reltol 1e-4, 10 ps steps in every charge-difference run, the window 40–80 ns, dly
  0/±20 ps, the zero ±15 ps and 1 ns at 0.85 V. Figures: spe_450/850/1250 and static_phase_error equal to all six
  digits at tt, ss and ff; spe_icp_ua −0.04 to −0.07 % (390.711 → 390.455 µA at tt), pd_gain +0.0006 to +0.0009
  (1.35554 → 1.35643 at tt).
- obuf: 50 steps a cycle (1/(50 f): 5.48, 5.00, 4.60 ps) in place of 2 ps, each run ending 10 periods after 64 ns,
  four vectors saved. Unchanged: the driven tank, the loads, the 64 ns start and the eight cycles read. Duty moved
  −0.009 to −0.026 % (tt 50.704 → 50.682 % ckp; duty_err_max 0.763 / 0.780 / 0.780 → 0.745 / 0.771 / 0.767 % at tt /
  ss / ff), skew −0.035 to −0.06 ps, swing −1.4 to −6.5 mV, supply within 1.6 µA.
- cp_trim: every operating point still by dynamic gmin stepping from no first guess, now without the direct try that
  always failed (`noopiter`) and with 12 iterations a gmin step (`itl2`, default 50); convergence tolerances
  unchanged. All 36 figures equal to all digits at tt, ss and ff, in 45 % fewer iterations (64444 → 35131 at tt).
  Each of the window sweep's 9 points also runs a full gmin stepping (continuation from the last point fails), so
  the bench is 50 operating points. A direct Newton of up to 1000 iterations with no stepping fell back to ngspice's
  transient operating point and read other currents (code 1 UP 271.0 against 229.9 µA): false states, as the .dc
  over the code found before.
- What failed: the targets (spe 2, obuf 1, cp_trim 0.4 run-minutes a corner). cp_trim reaches 0.40 only in the tt
  timing beside the others (0.5–0.6 in the signoff run); obuf is about 0.45 of before and spe about 0.67. Cause,
  spe: its steps are all at the 10 ps limit (8645 points in 82 ns), and the figure feels the step: at 20 ps the
  zeros moved by up to 0.26 ps (spe_450 at tt 0.683 → 0.422 ps) and pd_gain_up by 2 %; KLU moved pd_gain_dn by 3 %.
  At 0.85 V, dly 0, tt the five cycles' charge read −16.07 fC at 10 ps, −14.82 at 5 ps, −16.25 at 20 ps and −18.79
  at 50 ps: 1.25 fC between 10 and 5 ps is about 0.5 ps of offset, more than the 0.2 ps the cut was held to, so the
  figure at 10 ps is not converged in the step either. ngspice keeps one step limit a run (a larger one for the 0–40
  ns settling alone was looked for and not found). Cause, obuf: the duty loops are still moving at 64 ns (0.01 %
  every 4–6 ns at tt), so the settling stays; the three frequencies in one run with a phase-continuous switch moved
  the duty by 0.2–0.7 %, still 0.05–0.08 % off the separate runs after 30 ns. Not tried: fewer than 50 steps a cycle
  (below the tool notes' rule for frequency).

The oscillator benches (vco, vco_temp, osc_start), aimed at a third of their cost with the same figures. Measured
with `signoff sim signoff/norva.toml vco vco_temp --corner tt,ss,ff -j 4` and `... osc_start ...` on a shared,
loaded machine (build/x/vco_before, build/x/osc_before): vco 5.2–6.3 run-minutes a run (six runs), vco_temp
0.9–1.1, osc_start 12.2–15.2 (80.3 for its six runs). Where the time goes, by ngspice's own counts (rusage, tt
90 °C):
- vco: each of its 41 points is an operating point (dynamic gmin stepping, about 950 Newton iterations) and a
  transient at the 5 ps step (3.5 iterations a step): 38 points of 5 ns and three charge runs of 50.6 ns. Of about
  283,000 iterations the operating points take 14 %, the 5 ns points 48 %, the charge runs 38 %; an iteration costs
  0.9–1.2 ms, 80 % of it the devices' evaluation, so only fewer iterations cut the cost.
- osc_start: the ramp to 1 µs takes 2 % of the iterations, release to 1.8 µs 7 %, and the paced 25 ps steps after
  it 90 % (4.5 iterations a step, and 17 % of the attempted steps rejected while the dividers switch).

Tried and not taken (build/x/dev, build/x/dev_osc):
- One transient stepping through the bands, bits and vctrl as PWL sources: at tt 90 °C, band 7 to 8 read 3.9011–
  3.9014 GHz from 7 to 17 ns after the step against 3.89519 GHz from the bench's own start (6 MHz), and vctrl
  0.45 to 1.25 V in band 8 read 4.0054 GHz 7 ns after the step, still moving, against 4.01251 GHz (7 MHz). The
  1 MHz check fails, so each point keeps its own operating point and start (as the last habit below says). The
  bench's own start in band 7 at 0.45 V reads 3.94185 GHz, and 3.9423–3.9425 GHz after 30–60 ns: 0.45 MHz, not
  the 10–16 MHz of the third round above.
- Starting guesses for the operating points: with every node of a solved point as .nodeset the operating point
  takes 9 iterations in place of 950, with the same figures; but the guesses that matter are the outputs of the
  buffer's and the bias's regulation loops (ncp, od, ob), which move by 35–50 % of their value with corner and
  temperature, and no set of fixed fractions of vdd converged at all six corner-temperatures (five at best; 0.02·vdd
  on one guess moved which corner failed). A guess that misses costs nothing, but guesses that land at some
  corners only were not taken.
- The charge runs at 10 or 25 ps steps: vctrl_cap 1.0195 and 1.0280 pF against 1.0204 at 5 ps (band 7, 0.85 V,
  tt 90 °C), swing 0.1 and 0.3 % lower. The step decides the figures: not taken.
- KLU, bypass, itl4 30 and 100, itl2, gminfactor, noopiter: no gain (the same load time an iteration; itl4 moved
  osc_start's iterations by 0.6 %). In osc_start, a 1 ns step limit before the pacer cut the ramp from 11,000 to
  2,600 iterations and raised release-to-1.8 µs from 33,000 to 41,000 (the dividers run free there): no net gain;
  a second pacer in quadrature did not cut the rejected steps.

Cut: vco and vco_temp print no node table at each point (`.option noinit`, a 620 kB log becomes 78 kB), save only
the vectors their measures read, and take vdd from the supply source in place of an operating point of their own
(one of 42 and of 11 operating points). Every figure of both benches is unchanged at tt, ss and ff, both
temperatures (build/x/vco_after against build/x/vco_before, all 354 printed values equal); the run-minutes did not
measurably move (40.6 against 36.6 for the nine runs, the machine's load). osc_start is unchanged. Not met: vco at
most 2.5 and osc_start at most 3 run-minutes a run; no cut was found that keeps the start of each vco point, the
5 ps step and osc_start's length and pacing, and those decide the figures.

The pump bench (benches/cp.sp), run about 108 times in CI (63 on the schematic, about 45 on the extraction): one
run at tt took 60 s on the schematic, of which its two dc sweeps of out took 21 s (each point solved afresh by gmin
stepping) and each of the six margin points about 6 s (latch transient 2 s, the pushed points 2–3 s, two ac runs
about 1 s each, each with its own operating point); on the extraction at sf −40 °C 2.5 run-minutes. Cut: the plain
Newton try before each gmin stepping (`option noopiter`: every operating point of this pump needs the stepping)
and the initial-solution listing (`noinit`). Every printed figure is equal to all printed digits at tt, ss and ff
(nominal), in the 20 samples at ss, and on the extraction at sf −40 and 90 °C and in its 20 samples at sf −40 °C,
the same seven below 0.01 and sample 4 latched (build/c1 against the same runs of the bench before, machine
shared): run-minutes 2.5 → 2.4 (three nominal), 19.0 → 13.7 (ss, 21 runs), 54.2 → 46.3 (extraction, 22 runs).
This was the clean-clone CI run's bench (commit 097dbe9); the rework below replaced it after that run.

After, by bench: the clean-clone CI run of 097dbe9 (`.ci/run`, empty HOME, 8 cores; 80 minutes wall, 451 CPU-minutes
of user time in all). The two configurations ran side by side with all 8 cores each, so about 16–20 ngspice runs
shared 8 cores and each run's wall time, which `doc/ci_cost.py` sums, is about twice its CPU time: the column is an
upper bound, 862 in all against 451 CPU-minutes. The commits after this run give signoff/cp.toml a quarter of the
cores and signoff/norva.toml the rest, and carry the pump bench's rework (about 3.5 times cheaper a run, design
notes, norva_cp, bench cost), which this run did not have.

| Bench | Runs (folders) | Run-minutes (wall, summed) | Longest single ngspice run (min) |
|---|---|---|---|
| cp (signoff/cp.toml, extraction) | 44 | 305.7 | 9.8 |
| cp (signoff/norva.toml, schematic) | 63 | 149.1 | 3.9 |
| vco | 6 | 111.1 | 19.9 |
| loop | 3 | 100.1 | 14.3 |
| model | 3 | 62.4 | 6.6 |
| osc_start | 6 | 61.4 | 12.4 |
| noise | 1 | 34.6 | 11.0 |
| faults (model at 3 corners; cp at 3) | 6 | 17.2 | 1.2 |
| spur, spe, vco_temp, obuf, cp_start, div, pfd, startup, div16, cp_trim | 40 | 20.3 | 4.1 |

Not met: at most 200 run-minutes, and no run over 15 minutes (vco's single runs took 17.5–19.9 minutes wall in
this run, about 6 on a machine with one run a core; run B's closed run 14.3). Measured since with the pump bench's
rework, one run a core: 0.8 against 2.5 run-minutes for the three nominal schematic runs and 14.5 against 54.2 for
22 extraction runs, which takes about 100 of cp's 108 runs' CPU-minutes in CI to about 30.

After the third attempt, with both drawn blocks' extractions in the loop's configuration: the clean-clone CI run
of 7ff303b (`.ci/run`, empty HOME, 8 cores, 2026-12-24; run folders copied to /work/runs/ci_7ff303b, outside the
project): 63.6 minutes wall, 285 CPU-minutes of user time, 294.1 ngspice run-minutes in 442 runs (`doc/ci_cost.py`;
the configurations now share out the cores, so the run-minutes are near the CPU time). By bench:

| Bench | Runs (folders) | ngspice runs | Run-minutes | Longest single ngspice run (min) |
|---|---|---|---|---|
| loop (both extractions) | 3 | 74 | 139.1 | 24.5 (run B at ff; 23.5 at tt, 21.3 at ss) |
| cp (signoff/norva.toml, extraction) | 63 | 63 | 25.1 | 0.7 |
| model | 3 | 92 | 22.5 | 1.2 |
| osc_start | 6 | 6 | 22.3 | 4.6 |
| cp (signoff/cp.toml, extraction) | 44 | 44 | 18.5 | 0.8 |
| faults (the model at 3 corners for the filter slip) | 3 | 90 | 18.3 | 1.1 |
| vco | 6 | 6 | 17.9 | 3.4 |
| noise | 1 | 21 | 8.6 | 3.4 |
| spe, spur, obuf, cp_start, cp_step, vco_temp, pfd (both configurations), div, cp_trim, div16, startup | 35 | 45 | 20.4 | 4.9 |

Not met: the 200 run-minutes and the 15 minutes a run (signoff/pending, ci_budget). Run B on the extractions is one
ngspice run of 21–25 minutes a corner (about 14 on the schematics), and the loop bench takes 47 % of the whole. The
faults row does not count the swapped-divider fault, which this run could not build (its extraction is rebuilt
since; about 1 minute of `make pex` and three pump runs more).

## Noise budget (model/noise_budget.py)

An estimate from simulated sensitivities and device noise, not a measured jitter: ngspice has no periodic noise
analysis and its devices are silent in transient.
- Method. The oscillator's impulse sensitivity function from one transistor transient (trap, 200 steps a cycle)
  of two copies of the oscillator with its real loads: one takes 20 kicks of 20 fC (about 1.7 % of q_max) at phases
  stepped by the golden ratio, the other is the unkicked twin on the same time grid; each kick's phase step is
  fitted with its amplitude-to-phase tail (one shared time constant), so kicks can be 3 cycles apart; h(θ) with 7
  harmonics, Γ = h·q_max. Device noise: .noise (no KLU) of the current into tp, into tn and into both, at 10 held
  points over one steady cycle (the tank held by sources whose currents are the outputs, every inner node of
  norva_vco through a 1 GH inductor, which holds it at DC and frees it at noise frequencies); white from the cycle
  average weighted by Γ², flicker and the bias's low-frequency noise through Γ_dc. Varactor bias nodes: each
  varactor stepped alone for its gain, its bias node's noise added with its sign. Pump: .noise of the current into
  out held at 0.9 V with UP and DN on, weighted by the overlap pulse's duty (S = d²S(f) + 2Σ|d·sinc(kd)|²S(k·fref)).
  Filter resistor: .noise of norva_lf's short-circuit current. Loop: G = (Kd·Icp/2π)·Z(s)·2π·Kvco/(s·N)·e^(−sT/2);
  the oscillator's noise through 1/(1+G), currents into vctrl through Z·2π·Kvco/s/(1+G); integrated 10 kHz–62.5 MHz.
  Not counted: the reference (the SoC's), the dividers and detector (hand estimate under 0.01 ps, not a figure),
  the varactors' own noise (the kit's model has none).
- Checks: Γ_dc against a direct common-mode injection (0.2 mA into both tank nodes: −5.56 MHz measured, −5.55
  predicted); 10 against 20 fC kicks changes h_rms by 0.2 %; 10 against 20 held points changes the jitter by 0.1 %.
- What failed: the first ISF run put all 20 kicks within 0.8 rad of one phase. Cause: the kicks' step of 1/20 of a
  cycle was cancelled by the oscillator's period error. Fix: phases stepped by the golden ratio, and the module
  fails when the kicks leave a gap over 3·2π/20.
- What failed: kicks 12 cycles apart cost 24 minutes of transient. Fix: the step-plus-tail fit; 20 kicks 3 cycles
  apart after 3 ns: about 5 minutes.
- What failed: a device whose noise goes mostly into tn got a random sign on its low-frequency weight. Cause: the
  sign of the smaller node's share was taken against the tp share even when that share was nil. Fix: the node that
  takes most of a generator's current sets the sign.
- What failed: under sign-off's header the ISF deck sat 30 minutes in its operating point. Cause: with
  `gminsteps=0` source stepping failed on the two oscillator copies and ngspice fell back to its transient
  operating point. Fix: the ISF deck keeps ngspice's default gmin stepping and .nodeset guesses.
- Found (design targets, no rows): free-running L(1 MHz) about −105 dBc/Hz against the plan's −115, 1/f³ corner
  5–6 MHz against 300 kHz; the bias block's noise through the tail and slice T's vp sets it up to a few MHz. The
  pump's output noise peaks near its servo loops' crossovers (9.7e−10 A/√Hz at 1.3 MHz, against 6.5e−11 for the
  first pump): its followers' bias path from i_ota. Both stay inside the jitter row.

## ngspice habits learnt in the benches

- `if` lines in a .control block do not expand `{$var}` inside vector names; `let` lines do: copy the measure into
  a fixed name with `let` first.
- `let ok = (a > b) & (c < d)` in .control: `>` is taken as output redirection. Use `gt`, `lt`.
- `save` in a .control block holds for every analysis of the deck, even one run before it, and `if $s = name`
  compares vectors, not strings.
- An operating point at 0 V supply printed `Error: ... out of range for cosh` (the varactor model) before
  converging by gmin stepping, and signoff voids a run with an ngspice error line. Fix: runs from a supply ramp
  start at 0 V with uic; the oscillator decks carry .nodeset starting guesses for the varactor gates and vp.
- A .dc sweep over the pump's trim code lands in false operating points of the pump's nested loops (each code
  switches whole legs): one operating point a code.
- A staircase of control voltages in one oscillator transient reads a different curve from runs held at each
  point: the slices' bias nodes take time to follow a step. One run a point, each from its own operating point.
