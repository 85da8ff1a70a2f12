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
| lo_path | `spice/lo_path.spice` | A B SEL SELB EN D VDD VSS |
| resonance_detector | `spice/resonance_detector.spice` | GP GN SP SN LOIP LOIN LOQP LOQN EN CHOP EQB STROBE DEC VDD VSS |
| bistune_diff (core) | `spice/bistune_diff.spice` | RFINP RFINN SRCP SRCN OUTP OUTN VDD VSS IREF T0 T1 T2 T3 LOIP LOIN LOQP LOQN EN CHOP EQB STROBE DEC |
| board (not the IP) | `benches/board_diff.spice`, static pins in `benches/pins_diff.spice` | package, coils, pads, mixer loads; trim drivers and the idle search pins |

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

The model, the layout, the crossings, the planted circuit and layout faults and the logic's pass through the
kit's OpenROAD flow are not built for this variant (`signoff/pending`).

## Start-up search: the resonance detector

The start-up search takes one sign decision at each step of a successive approximation: does the input
loop resonate above or below 2.44 GHz at the code under test? `resonance_detector` answers it. It is part of
`bistune_diff`, so every row judges the amplifier with the detector in place, and it draws no current while
EN is low.

The radio's LO I is injected through 80 fF into each source, across the source bond wire, so that it acts in
series with the loop; the N half gets the inverted LO. 7.2 fF from the inverted LO Q, summed into the same
source, turns the test signal, because the loop takes it linearly. One M1 finger on each half's own gate and
source senses the loop's gate-source voltage, and a double-balanced quad driven by LO I alone demodulates it.
The quad switches hard, so a ratio could not turn its phase, and its drive sees about the injection's load,
so both LO paths are equally fast at every corner. No rc product sets a phase. The quad's 4 kohm loads and
0.5 pF filter, two resistor-loaded gain stages and 0.3 pF coupling capacitors lead to a StrongARM
comparator, whose result a latch holds on DEC.

A decision takes two CLK cycles. In the first (half A) CHOP is low and EQB is low, which holds the
comparator's inputs at VDD while the coupling capacitors take up the outputs of the gain stages. At the next
rising edge EQB is released and CHOP inverts the injection (half B). The comparator is strobed at that
cycle's falling edge and so sees the change of the outputs between the halves: the signal twice, and none of
the offsets of the quad, the loads, the gain stages or their tails, which are the same in both halves. Only
the coupling capacitors, the hold switches and the comparator lie behind the sampling point. A new code is
set at the start of half A, so its kick on the gates settles while the inputs are held. After EN and the LO
come on, one cycle is discarded.

| CLK cycle from EN | EN | CHOP | EQB | STROBE | trim code |
|---|---|---|---|---|---|
| 0 (discarded) | high | low | low | low | first code |
| 1 (half A) | high | low | low | low | first code |
| 2 (half B) | high | high | high | high from the falling edge | first code |
| 3 (half A) | high | low | low | low until the rising edge | next code |
| 4 (half B) | high | high | high | high from the falling edge | next code |

DEC is high when the loop resonates above 2.44 GHz, so the code lies below the balance and the search keeps
the bit. It is valid 1 ns after STROBE rises and held until the next strobe.

| figure | aim | result (schematic) |
|---|---|---|
| both decisions right at p - 2 and p + 2, four locked corners | right | right at tt, ss_hot, ff_cold and ss_cold (`decide`) |
| both decisions right in five fixed-seed samples at tt | right | missed: samples 1 and 5 each decide one code wrong; 21 of 30 samples decide both right (`make decide-record`) |
| residual offset over the samples, sigma | a third of a code | missed: 1.40 codes over 30 samples at tt (`make decide-record`); the lo paths' timing alone spreads it by about 1.0 code (`make lo-timing`) |
| balance against p, locked corners | within one code | +0.2 (ss_hot), +0.8 (tt); missed at ff_cold (+1.3, from saturated margins) and ss_cold (+1.3 codes) |
| balance against p, crossings | within one code | +0.30 (x_ff_cold_bcs), +0.58 (x_ss_hot_wcs); missed at x_ss_cold_bcs (+1.07) and x_ff_hot_lv (+1.56 codes); all decide both right (`make decide-record`) |
| balance with the LO's quadrature error at +2 and -2 degrees, locked corners | within one and a half codes | +0.11 to +1.37 codes, each within 0.09 code of the same corner without the error; all decide both right (`make decide-record`) |
| one code's signal at the comparator | three times its offset (about 2 mV) | 13 mV (ss_hot) to 31 mV (tt) and more |
| current while deciding | at most 3 mA | 2.18 (ss_hot) to 2.84 mA (ff_cold) |
| decision time | two CLK cycles | two CLK cycles, after one discarded start cycle |

The locked corners' figures are from `decide` runs with `signoff sim signoff/bistune_diff.toml decide` on a
work tree whose netlists and bench equal those of commit dc762fc. The CI run of commit f225096 (clean
clone, 2026-12-25) decided the same: both right at the four locked corners, with margins of 24.7 mV
(ss_hot, p + 2) and more, one code wrong in samples 1 and 5 (-17.1 and -15.9 mV), and both right in
samples 2 to 4. The crossings, 30 samples and the LO's quadrature error are from `make decide-record` at commit ccad9a4, whose netlists and bench equal dc762fc's,
recorded in `doc/search_method.md`, "Decisions of the resonance detector". `make lo-timing` (outside CI,
`study/lo_timing.py`, commit f7500e2) takes the timing error between the injection's and the
demodulation's drive with the detector alone: 2.70 ps nominal and 1.71 ps sigma over 30 samples at tt, or
0.85 ps with the kit's size-independent length and width draws at zero (`doc/failures.md`).

Off, the detector adds 1.05 fF at each gate, 285 fF at each source (the injection MIMs and the sense finger,
read as the change of the source node's whole susceptance) and 0.016 dB of NF (1.455 dB with it), and draws
no current, at tt and code 7 (`signoff sim study/search.toml detector_load --corner tt`, the core with and
without the detector, commit dc762fc). The aims are 10 fF and 0.1 dB.

### The search study

The method was chosen by a study on the differential schematic. Its LO detector injected the radio's 2.44 GHz LO
through 40 fF into each source, in series with the loop, demodulated the loop's gate-source voltage by the
same LO and compared it by a latch. The study chose it over an oscillation forced by a negative resistance in
series with the loop, which never started (`doc/search_method.md`). On the first-cut loop, at the four locked
corners and the four crossings, its code lay within 2 codes of the production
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

`make search-study` (outside CI, about two hours) runs the study (its benches now see the core with the
resonance detector in place and off), with its own configuration
`study/search.toml` at the four locked corners and the four crossings, and `study/record.py` types out
`doc/search_method.md`.

`make decide-record` (outside CI, several hours of CPU) takes the resonance detector's two decisions at p - 2
and p + 2 with the configuration `study/decide.toml`. Bench `decide` runs over 30 fixed-seed mismatch samples
at tt and 10 at ss_hot, then nominal at the four locked corners and the four crossings. `decide_plus2` and
`decide_minus2` (the radio's LO Q 2 degrees late and 2 degrees early) and `decide_duty55` (CLK at 55 % duty)
run at the four locked corners. At most `DECIDE_JOBS` runs go at a time (6 by default), and
`DECIDE_SAMPLES`, `DECIDE_HOT_SAMPLES` and `DECIDE_RUNS` (a list of BENCH:CORNER) narrow it.
`study/decide_record.py` types the runs into the section "Decisions of the resonance detector" of
`doc/search_method.md`, failed runs included, with the change of the margins from 45 % to 55 % duty and each
nominal run's residual against its budget. That section stays empty until the target has been run.

## Start-up search: the logic and the whole search

`trim_search` (`rtl/trim_search.sv`) is one synthesisable SystemVerilog module: Yosys 0.69's `synth` after
`read_slang` maps it to 92 generic cells, 23 of them flip-flops with asynchronous reset (run by hand on commit
d9a7360; the kit's OpenROAD flow is not run yet). RST_N resets every flip-flop at once; its release and MODE each pass two
flip-flops on CLK, and the search runs only while both have. The wait of 64 cycles is one 6-bit counter; then
EN rises, the start cycle is discarded, and each bit from T3 down takes two cycles: half A with CHOP and
EQB low, half B with both high, and STROBE is CLK's low phase in half B (an AND of the flip-flop and CLK
inverted, whose flip-flop changes only while CLK is high). At the edge that ends half B the bit is kept if DEC
is high and cleared if low, and the next bit is set. After T0, DONE rises and EN falls, 75 CLK edges after
the release. With MODE low the outputs pass TPIN and hold DONE high and the detector's controls low, without
a clock. The README gives the pins and the sequence.

The `search` bench runs it in d_cosim with every crossing through the kit's standard cells
(`doc/benches.md`), with the detector of the first form. Its figures, from the CI run of commit 15cd7e2 (schematic):

| corner | code found | production pick | Sdd11 at the code found | cycles to DONE | gain after DONE | supply current |
|---|---|---|---|---|---|---|
| tt | 7 | 7 | -22.0 dB | 75 | 16.53 dB | 10.75 mA |
| ss_hot | 8 | 8 | -22.7 dB | 75 | 14.95 dB | |
| ff_cold | 5 | 4 | -19.6 dB | 75 | 17.76 dB | |
| ss_cold | 5 | 4 | -21.0 dB | 75 | 16.95 dB | |

At tt the comparator read -6.7 mV at code 8 (T3 cleared), then +122.3, +54.7 and +23.1 mV at codes 4, 6 and
7 (each bit kept): the balance lies about three quarters of a code above 7, as `decide` puts it (+0.8 codes,
`signoff sim signoff/bistune_diff.toml search --corner tt` on commit d9a7360). `make whole-search` (outside
CI, commit d9a7360) landed 0 or +1 code from the pick at the four crossings and within one code in three
of five mismatch samples at tt; samples 1 and 5 landed at -3 and +4, as their `decide` runs predict
(`doc/search_method.md`, "Whole searches"). The supply current after DONE, with the radio's LO running,
is 0.21 mA above `func_diff`'s 10.54 mA at tt, where the LO pins are held low. The first form's LO input
inverters, which switch with EN low (design review R48, about 0.3 mA by C V f), take 0.15 mA of it: bench
`lo_idle` reads a rise of 151.6 uA at tt when the LO starts with EN low, and 141.8 to 162.4 uA at the four
locked corners, against its row's 10 uA (`signoff/pending`).

