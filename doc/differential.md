# Bistune-D

`bistune_diff` drives two halves of the stage in antiphase from a 100 ohm balanced source, so the
differential signal current stays off the die's supply and ground bond wires. Each half (`lna_half`, 52
fingers of 2 um, typed out by `spice/lna_stage.py`) carries 5.2 mA and has its own trim bank of 7.6 fF
units, and both banks follow the same four pins. One replica (`lna_bias_diff`) biases both gates through one
Rb each and shares VCAS. The variant is simulated on the schematic only, and is judged by
`signoff/bistune_diff.toml`, whose four corners equal the locked ones and whose rows repeat the
specification's limits on the differential figures. Its block diagram and its results are in the
[README](../README.md), its board in `doc/integration.md` and its benches in `doc/benches.md`.

## Blocks

| block | file | ports |
|---|---|---|
| lna_half | `spice/lna_half.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit_diff | `spice/trim_unit_diff.spice` | G S T VDD VSS |
| trim_bank_diff | `spice/trim_bank_diff.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias_diff | `spice/lna_bias_diff.spice` | IREF GP GN VCAS VDD VSS |
| bistune_diff (core) | `spice/bistune_diff.spice` | RFINP RFINN SRCP SRCN OUTP OUTN VDD VSS IREF T0 T1 T2 T3 |
| board (not the IP) | `benches/board_diff.spice` | package, coils, pads, mixer loads, trim drivers |

## Results against the budgets

The results (schematic, `signoff run signoff/bistune_diff.toml -j 6` on a clean clone of commit a674fe7)
meet every budget of the plan:

| row | budget |
|---|---|
| Sdd11 over 2.40 to 2.48 GHz, picked code | at most -15 dB |
| gain at 2.44 GHz | 15 to 18 dB |
| NF at 2.44 GHz | at most 2.3 dB at tt, 3.0 dB at the worst corner |
| IIP3 | at least -8 dBm |
| supply plus reference current | at most 11.2 mA |
| trim step, smallest and largest | 13 to 22 MHz |
| mu, differential mode and common mode | at least 1.2 |

The banks use their own 7.6 fF unit (`trim_unit_diff`), because the 12.6 fF unit of the single-ended core
stepped the match 21 to 36 MHz here, and the de-Q resistors are 70 ohm, because 82 ohm gave 19.1 dB at
ff_cold (`doc/failures.md`, "Differential variant"). The differential mode's mu is least at the sweep's
lower edge (0.1 GHz, code 15) at every corner, as the single-ended schematic's was before the package
(review finding R12). The common mode's minimum lies inside the sweep.

The model, the layout, the crossings, the planted faults and the start-up search are not built for this
variant (`signoff/pending`).

## Start-up search

The start-up search will take its sign decisions from an LO detector. The radio's 2.44 GHz LO is injected
through 40 fF into each source, in series with the loop, and the loop's gate-source voltage is demodulated by
the same LO and compared by a latch. A study on the differential schematic chose it over an oscillation
forced by a negative resistance in series with the loop, which never started (`doc/search_method.md`). At
the four locked corners and the four crossings the detector's code lies within 2 codes of the production
sweep's, with Sdd11 in band at -15.7 dB or better, and a decision needs 17.8 ns of RF time. It adds about
1 fF at each gate and 0.02 dB of NF at tt when off, and 0.96 mA while searching. On the present banks and
board (`signoff sim study/search.toml load --corner tt` on the tree of commit 13d6ea2, code 11) it adds
2.2 fF at each gate and 0.016 dB. The study ran on the first-cut board and banks. Its open findings (the
balance's drift over corners, a margin of hundredths of a millivolt a code, no mismatch yet) are R31 and R32
in `doc/design_review.rst`.
Retaken on the present core and board with the detector unchanged (`make search-loop` at commit ca3b1ba, schematic,
`doc/search_method.md`, "The present loop"), the loop lags its drive by 94.8 to 96.2 degrees at the production
code, the detector's output balances 1.1 to 5.0 codes above that code, and its decision at p + 2 is wrong at
seven of the eight corners: the 12 degree lag, fitted to the first-cut loop, no longer centres the detector.

`make search-study` (outside CI, about two hours) runs the study, with its own configuration
`study/search.toml` at the four locked corners and the four crossings, and `study/record.py` types out
`doc/search_method.md`.

`make decide-record` (outside CI, several hours of CPU) takes the resonance detector's two decisions at p - 2
and p + 2 with the configuration `study/decide.toml`: `decide` at tt over 30 fixed-seed mismatch samples and at
the four crossings, and `decide_plus2` and `decide_minus2` (the radio's LO Q 2 degrees late and 2 degrees
early) at the four locked corners. It runs at most `DECIDE_JOBS` runs at a time (6 by default), and
`DECIDE_SAMPLES` and `DECIDE_RUNS` (a list of BENCH:CORNER) narrow it. `study/decide_record.py` types the
runs into the section "Decisions of the resonance detector" of `doc/search_method.md`, failed runs included.
That section stays empty until the target has been run.
