# NORVA

NORVA is a 4.000 GHz integer-N LC clock generator IP on SKY130 (1.8 V ± 5 %, −40 to 90 °C) that clocks the
half-rate 8 Gb/s serial transmitters of a system-on-chip. Its loop is built around a gain-boosted charge pump
whose cascodes are driven by positive-feedback OTAs (bulk-driven pfets in their own n-wells, fed from the
opposite output through a poly divider of ratio k) and whose currents are set by servoed flipped-voltage-follower
mirrors. Every circuit is hand-written SPICE on the kit's devices; the loop is simulated on transistors in
ngspice 45.

This is the first loop: all nine blocks exist as first-cut transistor subcircuits and the loop locks at tt, ss
and ff. The logic, the model, the noise budget, the flow and the layout are not built yet; what is not
met or not built stands in `signoff/pending`.

## Block diagram

```
             +--------------- CTRL (SystemVerilog, clk62 = ref/2: not built yet) --------------+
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

N = 32 = 2 × 16; reference 125 MHz; loop bandwidth designed for about 2 MHz by hand (R 8 kΩ, C1 45 pF, C2 about
2.3 pF with the parasitics on vctrl, Icp 400 µA, Kvco about 140 MHz/V); the model that will measure it is not
built yet. Blocks, one subcircuit a file in `spice/`:
norva_bias, norva_pfd, norva_cp, norva_lf, norva_vco, norva_coil (the coil's pi model, Q 10 at 4 GHz, not a kit
device), norva_div2, norva_div16, norva_obuf; `spice/norva_pll.spice` wires them. Their ports and bias currents
are in `doc/interfaces.md`.

## Results

Every figure is from the blocks' schematics (hand-written SPICE with junction areas and estimated wire loads;
nothing is drawn yet), simulated in ngspice 45. "signoff run" figures are from the whole run of
`signoff/norva.toml` that CI makes (corners tt 1.80 V 27 °C; ss 1.71 V 90 °C with high R and C; ff 1.89 V
−40 °C with low R and C), which ended SIGNOFF OPEN with 23 of 37 rows met, the rest on the pending list, and
its faults check passed (the planted bulk-divider swap is caught by cp_margin);
"make sim" is the main job. Run A of the two-run substitute has the oscillator and dividers on one
behavioural stand-in fitted to that corner's oscillator measurement; everything else is transistors. The
model, noise, spur, logic and flow rows are not built yet and stand in `signoff/pending`.

| Figure (specification's row) | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Lock error, last 10 reference cycles (lock_typical, lock_corners) | ≤ 25 ps | 2.2 ps | 20.0 ps | 15.0 ps | signoff run, bench `loop`, run A of the two-run substitute | met |
| Lock error, all nine blocks on transistors | ≤ 25 ps | 2.8 ps | — | — | make sim (1.0 µs, 250 ps start) | met at tt |
| Output cycles per reference cycle (count_typical, count_corners) | 31.99–32.01 | 31.9987 | 31.9998 | 31.9951 | signoff run, bench `loop`, run B (transistors) | met (thin at ff) |
| Output cycles per reference cycle, all nine blocks | 31.99–32.01 | 32.0004 | — | — | make sim | met at tt |
| Correction sign (correction_typical, correction_corners) | +1 | +1 | +1 | +1 | signoff run, bench `loop`, run B; make sim: +1 | met |
| Power of the locked loop, output buffer included (power; judged at tt) | ≤ 36 mW | 12.9 mW | 10.7 mW | 15.0 mW | signoff run, bench `loop`, run B; make sim: 12.89 mW | met |
| Oscillator lowest frequency, −40 / 90 °C (vco_fmin) | ≤ 3.90 GHz | 3.638 / 3.580 | 3.520 / 3.473 | 3.713 / 3.669 | signoff run, bench `vco` | met |
| Oscillator highest frequency, −40 / 90 °C (vco_fmax) | ≥ 4.10 GHz | 4.500 / 4.412 | 4.489 / 4.387 | 4.494 / 4.432 | signoff run, bench `vco` | met |
| Least band overlap, −40 / 90 °C (vco_overlap) | ≥ 8 MHz | 50.9 / 56.7 | 40.0 / 44.0 | 64.1 / 70.1 | signoff run, bench `vco` | met |
| Pump feedback margin 1 − g_mb·k·r_o (cp_margin) | ≥ 0.01 | 0.453 | 0.155 | 0.451 | signoff run, bench `cp` | met |
| Pump feedback margin, worst of 20 samples (cp_margin_mc) | ≥ 0.01 | 0.383 | 0.021 | 0.427 | signoff run, bench `cp`, fixed seeds | met (thin at ss) |
| Pump UP/DN mismatch over 0.45–1.25 V, worst of 20 samples (cp_mismatch) | ≤ 2 % | — | 10.1 % (nominal 0.49 %) | — | signoff run, bench `cp`, fixed seeds | not met: pending |
| Static phase error, untrimmed (static_phase; judged at ss) | ≤ 15 ps | 8.6 ps | 3.5 ps | 26.4 ps | signoff run, bench `spe` at ss; `signoff sim` at tt and ff | met |
| Phase detector overlap pulse (project's row pfd_pulse) | 120–250 ps | 177.5 | 231.8 | 139.1 | signoff run, bench `pfd` | met |
| Pump UP/DN at the top trim code at ss (project's row cp_top_code) | ≤ 2 % | — | 0.44 % | — | signoff run, bench `cp_trim` | met |
| Divide-by-16 at 2.6 GHz; divide-by-2 at 3.5 and 4.6 GHz (project's rows) | divides | yes | yes | yes | signoff run, benches `div16`, `div` | met |
| Output buffer duty error, 3.65–4.35 GHz (project's row obuf_duty) | ≤ 3 % | 0.68 % | 0.63 % | 0.72 % | signoff run, bench `obuf` | met |
| Bias start-up after supply ramp and pd release, −40 / 90 °C (project's row bias_startup) | ≤ 3 µs | 1.07 / 1.44 | 1.41 / 1.75 | 0.85 / 1.22 | signoff run, bench `startup` | met |
| Bandwidth, phase margin, cold lock, jitter, reference spur, model agreement | see limits | — | — | — | not built | pending |

Supply at tt by block (schematic, block benches): VCO 2.94 mA, output buffer 2.22 mA, divide-by-2 0.80 mA, pump
0.82 mA, bias 0.22 mA (its outputs included), phase detector 0.10 mA, divide-by-16 0.07 mA.

## Commands

Sign-off is the machine's `signoff` command (installed with the machine; `signoff help`). The project needs it:
it runs the benches at the specification's corners and holds each figure to the locked limits. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list, which is the state of this first loop.

The main job, the transistor loop at tt (all nine blocks, 250 ps phase error at the start, 1 µs of settling),
and the plot of its lock transient (`doc/plots/lock_transient_tt.png`):

    make sim

The tests, which CI runs through `.ci/run` (install, build, then `signoff run` whole on each configuration in
`signoff/`, then `signoff/pending`):

    make test

Both install what they need (the Python packages numpy and, for the plot, matplotlib). Other targets:
`make bench B=cp C=ss` (one bench at one corner through `signoff sim`), `make behavioural` (the loop on its
stand-ins), `make build` (every block parsed and wired, `benches/pll_op.sp`).

![lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is from the schematic: `make sim`, all nine blocks on transistors at tt, 1.0 µs from a
250 ps phase error (control voltage and fb − ref at the phase detector's inputs).

## Repository

`spice/` blocks · `benches/` decks and the loop script (`benches/loop.py`) · `model/` behavioural stand-ins ·
`signoff/` configuration, the locked limits' copy, pending · `doc/` interfaces, design notes, review table,
plots · `tests/faults/` planted slips (bulk_divider_swapped.patch: the pump's bulk divider resistors swapped,
caught by cp_margin; the other three faults come with the model, the logic and the layout) · `Makefile` ·
`.ci/run`.
Design failures and their fixes: `doc/design-notes.md`. Review findings and the runs that close them:
`doc/review.md`.
