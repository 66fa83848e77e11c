# NORVA

NORVA is a 4.000 GHz integer-N LC clock generator IP on SKY130 (1.8 V ± 5 %, −40 to 90 °C) that clocks the
half-rate 8 Gb/s serial transmitters of a system-on-chip. Its loop is built around a gain-boosted charge pump
whose cascodes are driven by positive-feedback OTAs (bulk-driven pfets in their own n-wells, fed from the
opposite output through a poly divider of ratio k) and whose currents are set by servoed flipped-voltage-follower
mirrors. Every circuit is hand-written SPICE on the kit's devices; the loop is simulated on transistors in
ngspice 45.

This is the first loop: all nine blocks exist as first-cut transistor subcircuits and the loop locks at the
typical corner. The logic, the model, the noise budget, the flow and the layout are not built yet; what is not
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

N = 32 = 2 × 16; reference 125 MHz; loop bandwidth about 2 MHz (R 8 kΩ, C1 45 pF, C2 about 2.3 pF with the
parasitics on vctrl, Icp 400 µA, Kvco about 140 MHz/V). Blocks, one subcircuit a file in `spice/`:
norva_bias, norva_pfd, norva_cp, norva_lf, norva_vco, norva_coil (the coil's pi model, Q 10 at 4 GHz, not a kit
device), norva_div2, norva_div16, norva_obuf; `spice/norva_pll.spice` wires them. Their ports and bias currents
are in `docs/interfaces.md`.

## Results

RESULTS_TABLE

## Commands

Sign-off is the machine's `signoff` command (installed with the machine; `signoff help`). The project needs it:
it runs the benches at the specification's corners and holds each figure to the locked limits. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list, which is the state of this first loop.

The main job, the transistor loop at tt (all nine blocks, 250 ps phase error at the start, 1 µs of settling),
and the plot of its lock transient (`docs/plots/lock_transient_tt.png`):

    make sim

The tests, which CI runs through `.ci/run` (install, build, then `signoff run` whole on each configuration in
`signoff/`, then `signoff/pending`):

    make test

Both install what they need (the Python packages numpy and, for the plot, matplotlib). Other targets:
`make bench B=cp C=ss` (one bench at one corner through `signoff sim`), `make behavioural` (the loop on its
stand-ins), `make build` (every block parsed and wired, `benches/pll_op.sp`).

![lock transient at tt](docs/plots/lock_transient_tt.png)

PLOT_CAPTION

## Repository

`spice/` blocks · `benches/` decks and the loop script (`benches/loop.py`) · `model/` behavioural stand-ins ·
`signoff/` configuration, the locked limits' copy, pending · `docs/` interfaces, design notes, review table,
plots · `tests/` (cases, fixtures, faults: none yet) · `Makefile` · `.ci/run`.
Design failures and their fixes: `docs/design-notes.md`. Review findings and the runs that close them:
`docs/review.md`.
