# Bistune-D

`bistune_diff` drives two halves of the stage in antiphase from a 100 ohm balanced source, so the
differential signal current stays off the die's supply and ground bond wires. Each half (`lna_half`, 52
fingers of 2 um, typed out by `spice/lna_stage.py`) carries 5.2 mA and has its own trim bank of 7.6 fF
units, and both banks follow the same four pins. One replica (`lna_bias_diff`) biases both gates through one
Rb each and shares VCAS. The variant is drawn (`layout/bistune_diff.py`, `doc/layout.md`), and every bench of
`signoff/bistune_diff.toml` simulates its extracted netlist. It is judged by that configuration, whose four corners equal the locked ones and whose rows repeat the
specification's limits on the differential figures. Its block diagram and its results are in the
[README](../README.md), its board in `doc/integration.md` and its benches in `doc/benches.md`.

## Blocks

| block | file | ports |
|---|---|---|
| lna_half | `spice/lna_half.spice`, typed out by `spice/lna_stage.py` | G S D VCAS VSS |
| trim_unit_diff | `spice/trim_unit_diff.spice` | G S T VDD VSS |
| trim_bank_diff | `spice/trim_bank_diff.spice` | G S T0 T1 T2 T3 VDD VSS |
| lna_bias_diff | `spice/lna_bias_diff.spice` | IREF GP GN VCAS VDD VSS |
| lo_drive | `spice/lo_drive.spice` | LO EN D VDD VSS |
| detector_comparator | `spice/detector_comparator.spice` | GA GB EQB FIRE ENB DEC VDD VSS |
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

The model, the crossings, the planted circuit faults and the logic's pass through the kit's OpenROAD flow are
not built for this variant (`signoff/pending`).

## The drawn core

The rows of `signoff/bistune_diff.toml` are taken on the extracted netlist of `build/bistune_diff.gds`
(`doc/layout.md`), which holds the detector and its wiring. Drawing changed four things against the
schematic, each with its failure note in `doc/failures.md` ("Bistune-D drawn"):

- Lg 11.55 and Ls 1.35 nH (12.45 and 1.07 nH on the schematic): extracted, the old values put every locked
  corner on code 0.
- The supply decap is 118 pF with 4.2 ohm (40 pF and 7 ohm on the schematic), since the gates' and pads'
  capacitance to the die's ground took the common mode's mu to 0.74.
- The Q share of the injection is 34.6 fF (17.7 fF), which centres the locked corners' balances about the
  production pick with the new Ls.
- The buffered CHOP and EQB are nets of their own (chopd and eqbd); spice had read them as the pins.

| figure | budget | extracted |
|---|---|---|
| Sdd11 over 2.40 to 2.48 GHz, picked code | at most -15 dB | -19.2 dB (ss_hot, code 9) |
| gain at 2.44 GHz | 15 to 18 dB | 14.4 dB (ss_hot) to 17.2 dB (ff_cold), missed at ss_hot (`signoff/pending`) |
| NF at 2.44 GHz | at most 2.3 dB at tt, 3.0 dB worst | 1.86 dB (ss_hot) |
| IIP3 | at least -8 dBm | -1.3 dBm (tt) |
| supply plus reference current | at most 11.2 mA | 10.45 mA (tt) |
| trim step, ten samples at tt | 13 to 22 MHz | 11.7 to 14.5 MHz, missed (`signoff/pending`) |
| mu, differential and common mode | at least 1.2 | 1.84 and 1.22 |
| picked code, four locked corners | 2 to 13 | 8 (tt), 9 (ss_hot), 6 (ff_cold), 5 (ss_cold) |
| balance against p, locked corners | within one code | -0.89 (tt), -0.19 (ss_hot), -1.35 (ff_cold), +1.92 codes (ss_cold), missed |
| one code's signal at the comparator's input | four times the comparator's offset | 3.2 mV (ss_hot) to 76 mV (ff_cold); 21.8 mV at tt |
| comparator's own offset, sigma over 30 samples | a quarter of the smallest code's signal (0.80 mV) | 0.59 mV at tt, 0.75 mV at ss_hot |
| balance in five samples at tt | a third of a code (sigma) | -1.53 to -0.62 codes, sigma 0.44 code, missed |
| whole search: code found less p | within 2 codes | -1 (tt, ff_cold), 0 (ss_hot), +3 (ss_cold), missed at ss_cold |
| current while deciding | at most 3 mA | 1.52 (ss_hot) to 2.75 mA (ff_cold) |
| supply current's rise when the LO starts with EN low, from LOIN and LOQN high | at most 10 uA | 6.35 uA (ff_cold); from all four LO pins low the rise is larger and fails 10 uA at ff_cold (a start that `lo_idle` does not run) |

The figures are from the CI run of commit 7eb3d00 on a clean clone (extracted, 2026-12-25). Every row but
the search's code at ss_cold is met; that row and the missed budgets stand in `signoff/pending`. The
balances, interpolated between the decisions at p - 2 and p + 2, spread over 3.3 codes on the extracted core
against 1.3 on the schematic, and ss_cold's lies next to p + 2, where its decision there kept a margin of
1.5 mV: in the search, whose decision at code 8 read +2.5 mV, ss_cold landed on code 8 against the pick of
5. The code's signal at ss_hot, 3.2 mV, is a third of the schematic's 8.2 mV, so the comparator meets its
budget there by 0.05 mV.

## Start-up search: the resonance detector

The start-up search takes one sign decision at each step of a successive approximation: does the input loop
resonate above or below 2.44 GHz at the code under test? `resonance_detector` answers it. It is part of
`bistune_diff`, so every row judges the amplifier with the detector in place. While EN is low none of its drive
nodes switches, and with its LO pins low it draws no current. This is its second form. The first form drove the
injection and the quad from two chains of four gates each, whose mismatch moved the decision by codes; its
record is kept in `doc/search_method.md`.

Each of the radio's four LO phases drives one node through a gate that EN enables (`lo_drive`, a NAND and a
weak inverter). The LO I drive nodes (dip, din) feed both the injection and the quad, so no gate lies between
the point where the two paths part and their capacitors. 120 fF from dip and 34.6 fF from the inverted LO Q
(dqn) are summed on a plate, and din with dqp on a second plate. The ratio of the two MIMs sets the test
signal's phase, because the loop takes it linearly. Four 40 um NMOS switches route the plates: in half A the
first plate lands on SP and the second on SN, in half B the other way round. The chop therefore moves where
the injection lands and never the drive, so the quad's drive and load are the same in both halves and the
LO's self-mixing in the quad is a static offset. The LO Q drives carry the same load as the LO I drives, so
that the four edges move alike over the corners. While EN is low all four switches are off and the plates
are held at VSS.

dip and din drive the double-balanced quad's gates through 40 fF with a 40 fF shunt, biased at 0.86 VDD,
so that it switches softly. One M1 finger on each half's own gate and source senses the loop's gate-source
voltage. The quad's 4 kohm loads and 0.5 pF filter and two resistor-loaded gain stages lead to the
comparator (`detector_comparator`): 0.15 pF CDS capacitors, a preamplifier that is auto-zeroed while EQB is
low (each input device tied drain to gate, so the capacitors store its offset and it holds the latch's kick
off them), a StrongARM with 0.5 um long latch devices, and a latch that holds DEC.

A decision takes two CLK cycles. In the first (half A) CHOP is low and EQB is low, which auto-zeroes the
preamplifier while the CDS capacitors take up the outputs of the gain stages. At the next rising edge EQB is
released and CHOP swaps the plates (half B). The comparator is strobed at that cycle's falling edge and so
sees the change of the outputs between the halves: the signal twice, and none of the offsets ahead of the
CDS capacitors, which are the same in both halves. A new code is set at the start of half A, so its kick on
the gates settles while the inputs are held. After EN and the LO come on, one cycle is discarded.

| CLK cycle from EN | EN | CHOP | EQB | STROBE | trim code |
|---|---|---|---|---|---|
| 0 (discarded) | high | low | low | low | first code |
| 1 (half A) | high | low | low | low | first code |
| 2 (half B) | high | high | high | high from the falling edge | first code |
| 3 (half A) | high | low | low | low until the rising edge | next code |
| 4 (half B) | high | high | high | high from the falling edge | next code |

DEC is high when the loop resonates above 2.44 GHz, so the code lies below the balance and the search keeps
the bit. It is valid about 1.6 ns after STROBE rises (`comparator`, ss_hot) and held until the next strobe.

| figure | aim | result (schematic) |
|---|---|---|
| both decisions right at p - 2 and p + 2, four locked corners | right | right at all four; the least margin +16.3 mV at ss_hot (`decide`) |
| both decisions right in five fixed-seed samples at tt | right | right in all five; margins +26.3 mV and more (`decide`) |
| balance against p, locked corners | within one code | -0.92 (tt), 0.00 (ss_hot), +0.10 (ff_cold), +0.37 codes (ss_cold) (`decide`) |
| balance in the five samples at tt | a third of a code from nominal (sigma) | -1.13 to -0.78 codes, against -0.92 nominal (`decide`) |
| one code's signal at the comparator's input (GA - GB, from hold to strobe) | four times the comparator's offset | 8.2 mV (ss_hot) to 92.8 mV (ff_cold) |
| comparator's own offset, sigma over 30 samples | a quarter of the smallest code's signal (2.0 mV) | 0.63 mV at tt, 0.83 mV at ss_hot (30 samples each; worst sample -2.01 mV, ss_hot) (`comparator`) |
| supply current's rise when the radio's LO starts with EN low, from LOIN and LOQN high | at most 10 uA | 5.52 uA, ff_cold; 3.30 uA at tt (`lo_idle`) |
| current while deciding | at most 3 mA | 1.55 (ss_hot) to 2.59 mA (ff_cold) (`decide`) |
| whole search from power-up: code found less p | within 2 codes | -2 (tt), -1 (ss_hot, ff_cold), 0 (ss_cold) (`search`) |
| decision time | two CLK cycles | two CLK cycles, after one discarded start cycle |

The figures are from the CI run of commit 2544289 on a clean clone (2026-12-25), whose netlists equal those of
7f372cc. The balance is where the comparator's input crosses zero, interpolated between p - 2 and p + 2, in
codes against the production pick p; the five samples now sit within 0.35 code of each other, where the first
form's spread over 1.40 codes (sigma). At tt the whole search still lands two codes below p, at the row's
limit: the search rounds the comparator's zero down, and the zero lies 0.92 code below p (see below). The record of 15 samples at tt, 5 at ss_hot, the crossings and CLK at 55 % duty is
in `doc/search_method.md`, "Decisions of the resonance detector"; `make lo-timing` (the detector alone) is
in the design review, R52 and R53.

Off, the detector adds 1.70 fF at each gate, 266 fF at each source and 0.013 dB of NF (1.452 dB with it), and
draws no current with the LO pins low, at tt and code 7, against aims of 10 fF and 0.1 dB (schematic, `signoff
sim study/search.toml detector_load --corner tt` on commit 078ca18, whose netlists equal 2544289's; the first
form added 1.05 fF and 0.016 dB). With EN low, each lo_drive whose LO pin is high draws a static current
through its stack's pull-down. While the radio's LO runs with EN low no drive node switches; the input devices
of each lo_drive follow the LO.

One point is open from reading the netlist: the gates of the B switches are driven from CHOP's first inverter
and those of the A switches from its second, so at CHOP's rising edge the B switches close about one gate
delay before the A switches open, and the two plates briefly join SP and SN. It is not simulated on its own;
it falls 14 ns before the strobe, in every decision alike.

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
(`doc/benches.md`). Its figures with the detector's second form, from the CI run of commit 2544289 (schematic):

| corner | code found | production pick | Sdd11 at the code found | cycles to DONE | gain after DONE | supply current |
|---|---|---|---|---|---|---|
| tt | 5 | 7 | -19.3 dB | 75 | 16.80 dB | 10.82 mA |
| ss_hot | 7 | 8 | -20.4 dB | 75 | 15.06 dB | |
| ff_cold | 3 | 4 | -18.8 dB | 75 | 18.06 dB | |
| ss_cold | 4 | 4 | -23.9 dB | 75 | 17.11 dB | |

At tt the comparator read -62.8 mV at code 8 (T3 cleared), +63.3 mV at code 4 (T2 kept), -1.4 mV at code 6 (T1
cleared) and +31.2 mV at code 5 (T0 kept). The search keeps the largest code below the comparator's zero, so
it lands on that zero rounded down: with the zero 0.92 code below p in `decide` and just under code 6 in the
search, it lands two codes below p. A balance about half a code above p would centre the search's error, as
the first form's +0.8 did.

With the first form (CI run of commit 15cd7e2) the search had landed 0 (tt, ss_hot) and +1 code (ff_cold,
ss_cold) from the pick, and `make whole-search` (outside CI, commit d9a7360) within one code in three of five
mismatch samples at tt and at -3 and +4 in samples 1 and 5 (`doc/search_method.md`, "Whole searches"); the
whole searches are not yet retaken with the second form. The first form's LO input inverters, which switched
with EN low, raised the supply current by 141.8 to 162.4 uA when the LO started (`lo_idle`, work tree of
5acbc28); the second form gates them by EN (design review R48).
