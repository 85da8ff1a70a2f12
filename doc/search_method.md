# Start-up search: the resonance detector

The start-up search of Bistune-D takes one sign decision at each successive-approximation step, from T3
down to T0: is the input loop's series resonance above or below 2.44 GHz at the code under test? The
detector chosen for it is the LO detector (`spice/detector_lo.spice`). It injects the radio's LO in series
with each half's loop, across the source bond wire, and demodulates the loop's gate-source voltage with the
same LO. The sign of the demodulated voltage says on which side of 2.44 GHz the loop's reactance crosses
zero. The other candidate, an oscillation forced by a negative resistance in series with the loop
(`spice/detector_osc.spice`), never oscillates with the 100 ohm source in place.

This page is typed out by `study/record.py` from the runs of `make search-study` (configuration
`study/search.toml`, its own eight corners: the four locked ones and the four crossings of
`crossings/bistune.toml`). The runs in `build/search` were made at commits 6e1ffac (lo_search at ff_cold and x_ff_cold_bcs, and the sweeps and osc_loop runs) and d2b4542 (the rest), which differ only in how a transient that stops at its first step is retried, starting 2026-12-24 18:39 UTC, with
the detectors and the board unchanged between them. Every figure is from the schematic of `bistune_diff` on `benches/board_diff.spice`, with both 50 ohm source
halves in place and silent.

## LO detector

| port | connection | use |
|---|---|---|
| GP, GN | the core's gate nodes (`xdut.gp`, `xdut.gn`) | sensed |
| SP, SN | SRCP, SRCN | injected and sensed |
| LOP, LON | the radio's 2.44 GHz LO, CMOS levels | injection and demodulation |
| EN | high while searching | low removes the detector from the loop |
| EQB | low equalizes the mixer's outputs | released at the start of a decision |
| STROBE | rising edge fires the comparator | from CLK |
| DEC | high when OUTA is above OUTB | low means the resonance is above 2.44 GHz |
| VDD, VSS | the die's supply and ground | |

Each LO phase is gated by EN in a NAND and buffered into a drive node (DP, DN) through a 480 ohm rppd,
which rounds the drive's edges and so lowers its harmonics. The drive node feeds a 40 fF MIM into the source node of
its half. A current into the source is a voltage in series with the loop (the source bond wire is part of
the loop and returns to the board ground, as the 50 ohm source does), and nothing is added at the gate.
The loop's gate-source voltage (8.8 mV for each volt of the drive's fundamental, ac at tt) is sensed by one
M1 finger on each half's own gate and source, biased by the core's own gate voltage. Its drain current is
commutated by a double-balanced quad whose gates are driven from the same drive nodes through an rc lag of
about 12 degrees and a capacitive divider to a third of the swing. Injection and demodulation share the
drive nodes, so the gate and buffer delays drop out. The mixer's outputs are loaded by 2 kohm and 1 pF
(2 ns) and compared by a StrongARM latch.

The loop's phase at the matched code is not 90 degrees. In ac runs with the injection alone, the gate-source
voltage at the production code lags the drive by 98.0 to 100.3 degrees at all eight corners, and each code
turns it by a further 1.6 to 2.3 degrees. The first cut had no lag in the mixer's drive and balanced at
code 5 at tt, six codes below the sweep (table below). The 12 degree lag moves the balance between codes
11 and 12.

With EN low both drive nodes sit at VSS, the quad's gates follow EN to VSS through 100 kohm, and the sense
devices' drains are held at VSS by their 6.8 kohm bleed resistors, so the detector draws no current. What
stays on the core is the sense finger's gate capacitance (gate to source) and the two 40 fF MIMs from each
source to VSS.

## Production sweep

The reference is the production pick of `model/trim.py` (least worst |Sdd11| over 2.40 to 2.48 GHz, ties
to the lower code) on Sdd11 from a 4-port S sweep of all 16 codes, converted to mixed mode by scikit-rf
(`study/sweep.py`). The last column gives the two codes between which the differential input's reactance
crosses zero at 2.44 GHz.

| corner | production code | Sdd11 in band (dB) | reactance zero at 2.44 GHz between codes |
|---|---|---|---|
| tt | 11 | -19.1 | 10 to 11 |
| ss_hot | 12 | -22.6 | 12 to 13 |
| ff_cold | 9 | -17.4 | 8 to 9 |
| ss_cold | 8 | -20.2 | 8 to 9 |
| x_ss_cold_bcs | 12 | -20.7 | 11 to 12 |
| x_ff_hot_lv | 10 | -20.4 | 10 to 11 |
| x_ss_hot_wcs | 9 | -23.4 | 8 to 9 |
| x_ff_cold_bcs | 13 | -17.0 | 12 to 13 |

Within two codes of each corner's production code, the reactance zero moves 21 to 32 MHz a code.

## LO detector: chosen codes

Each decision is one short transient at a fixed code (`study/lo.py`): the operating point, the LO from
100 ps, the equalizer released at 1 ns, the comparator strobed half a CLK period (15.6 ns) later and read
1.2 ns after. The successive approximation is applied to the decisions of the four codes it visits.
"Sign settled after" is the time from the equalizer's release after which the 1 ns average of OUTA - OUTB
keeps its final sign.

| corner | LO code | production code | error | Sdd11 at LO code (dB) | codes visited | sign settled after (ns) | CPU a decision (s) |
|---|---|---|---|---|---|---|---|
| tt | 11 | 11 | +0 | -19.1 | 8: above (-0.320 mV), 10: above (-0.132 mV), 11: above (-0.046 mV), 12: below (+0.033 mV) | 5.8 | 57 (1 retries) |
| ss_hot | 11 | 12 | -1 | -19.9 | 8: above (-0.169 mV), 10: above (-0.065 mV), 11: above (-0.017 mV), 12: below (+0.027 mV) | 2.2 | 59 (1 retries) |
| ff_cold | 11 | 9 | +2 | -15.7 | 8: above (-0.481 mV), 10: above (-0.216 mV), 11: above (-0.098 mV), 12: below (+0.011 mV) | 13.5 | 57 |
| ss_cold | 9 | 8 | +1 | -20.2 | 8: above (-0.140 mV), 9: above (-0.043 mV), 10: below (+0.047 mV), 12: below (+0.204 mV) | 2.6 | 61 (1 retries) |
| x_ss_cold_bcs | 11 | 12 | -1 | -19.3 | 8: above (-0.179 mV), 10: above (-0.036 mV), 11: above (+0.029 mV), 12: below (+0.090 mV) | 3.0 | 72 (2 retries) |
| x_ff_hot_lv | 12 | 10 | +2 | -18.3 | 8: above (-0.276 mV), 12: above (+0.000 mV), 13: below (+0.039 mV), 14: below (+0.110 mV) | 15.6 | 68 (4 retries) |
| x_ss_hot_wcs | 10 | 9 | +1 | -20.1 | 8: above (-0.148 mV), 10: above (-0.014 mV), 11: below (+0.045 mV), 12: below (+0.098 mV) | 9.3 | 75 (2 retries) |
| x_ff_cold_bcs | 13 | 13 | +0 | -17.0 | 8: above (-0.488 mV), 12: above (-0.119 mV), 13: above (-0.038 mV), 14: below (+0.038 mV) | 7.0 | 82 |

Every code at tt with the same bench:

| code | OUTA - OUTB (mV) | DEC | sign settled after (ns) | CPU (s) |
|---|---|---|---|---|
| 0 | -1.324 | 0 | 0.0 | 95 |
| 1 | -1.157 | 0 | 0.0 | 55 |
| 2 | -1.023 | 0 | 0.0 | 101 |
| 3 | -0.893 | 0 | 0.0 | 61 |
| 4 | -0.768 | 0 | 0.0 | 61 |
| 5 | -0.647 | 0 | 0.0 | 50 |
| 6 | -0.533 | 0 | 0.0 | 72 |
| 7 | -0.423 | 0 | 0.0 | 46 |
| 8 | -0.320 | 0 | 0.0 | 57 |
| 9 | -0.223 | 0 | 0.0 | 53 |
| 10 | -0.132 | 0 | 0.0 | 75 |
| 11 | -0.046 | 0 | 0.0 | 54 |
| 12 | +0.033 | 1 | 5.8 | 56 |
| 13 | +0.107 | 1 | 2.1 | 75 |
| 14 | +0.175 | 1 | 1.3 | 63 |
| 15 | +0.238 | 1 | 1.0 | 56 |

![OUTA - OUTB against the code at tt](search_lo_tt.png)

The first cut (no lag in the mixer's drive, the study's first commit 21d7fd4), every code at tt:

| code | OUTA - OUTB (mV) | DEC | sign settled after (ns) | CPU (s) |
|---|---|---|---|---|
| 0 | -0.656 | 0 | 0.0 | 53 |
| 1 | -0.515 | 0 | 0.0 | 47 |
| 2 | -0.378 | 0 | 0.0 | 54 |
| 3 | -0.247 | 0 | 0.0 | 57 |
| 4 | -0.122 | 0 | 0.0 | 59 |
| 5 | -0.003 | 1 | 15.4 | 51 |
| 6 | +0.109 | 1 | 2.0 | 58 |
| 7 | +0.214 | 1 | 0.8 | 48 |
| 8 | +0.312 | 1 | 0.5 | 52 |
| 9 | +0.403 | 1 | 0.4 | 57 |
| 10 | +0.488 | 1 | 0.4 | 55 |
| 11 | +0.565 | 1 | 0.4 | 62 |
| 12 | +0.636 | 1 | 0.1 | 65 |
| 13 | +0.701 | 1 | 0.1 | 93 |
| 14 | +0.760 | 1 | 0.0 | 52 |
| 15 | +0.813 | 1 | 0.0 | 44 |

An earlier run of every corner, with the same detector (commit fb6c298) but the LO starting at the
operating point's instant and a single retry, gave the decisions below, and stopped with 'timestep too
small' at ff_cold, x_ss_hot_wcs and x_ff_cold_bcs. Its folders were replaced by the runs above; the
figures below were typed into this record's template from those runs' logs, not read by the script.

| corner | code | OUTA - OUTB at the codes visited (mV) |
|---|---|---|
| tt | 10 | 8: -0.319, 10: -0.131, 11: -0.046, 12: +0.012 |
| ss_hot | 10 | 8: -0.170, 10: -0.066, 11: -0.018, 12: +0.027 |
| ss_cold | 8 | 8: -0.138, 9: -0.041, 10: +0.032, 12: +0.205 |
| x_ss_cold_bcs | 9 | 8: -0.180, 9: -0.106, 10: -0.055, 12: +0.089 |
| x_ff_hot_lv | 11 | 8: -0.276, 10: -0.129, 11: -0.062, 12: -0.001 |

All eight choices lie within two codes of the production sweep, with Sdd11 in band at -15.7 dB or
better. What is left is a drift of the balance over the corners. Interpolated between the codes visited,
the mixer's output crosses zero from 1.5 codes below the production code (x_ss_cold_bcs) to 2.9 codes
above it (ff_cold), and the fast corners sit highest (ff_cold +2.9, x_ff_hot_lv +2.0, x_ff_cold_bcs +0.5,
tt +0.6). The rc lag follows the res and cap corners and the loop's own phase moves with the process, and
the study has not separated the two.

The comparator decides inputs within about 0.05 mV of zero either way: the earlier run read -0.046 mV high
at tt, and this run read +0.029 mV low at x_ss_cold_bcs and a tie low at x_ff_hot_lv. The mixer's output
moves only 0.04 to 0.12 mV a code. Taken from the sign of OUTA - OUTB alone, the codes are the same but
at x_ss_cold_bcs (10, two below the sweep) and x_ff_hot_lv (a tie at 12).

A retry is a decision whose first run stopped with 'timestep too small' at its first step and was run
again with rshunt=1e10 (and, for one decision at x_ff_hot_lv, with 4 ps steps as well); its CPU time
counts every attempt.

<!-- the present loop: typed out by study/loop_record.py -->

## The present loop

The figures above are of the first-cut loop, whose production codes were 11, 12, 9 and 8 at the four locked
corners. The core and board have since changed (7.6 fF trim units, Lg 12.45 nH, Ls 1.07 nH a side), and this
section retakes the loop's phase and the detector's output on the present loop. It is typed out by
`study/loop_record.py` from the runs of `make search-loop` (bench `loop` of `study/search.toml`,
`study/loop.py`) at the same eight corners, made at commit ca3b1ba starting 2026-12-24 23:12 UTC. Every
figure is from the schematic of `bistune_diff` on `benches/board_diff.spice`, with `spice/detector_lo.spice`
as the study left it (the 12 degree lag included). No mismatch sample was run.

Each run first takes the production pick p from the 4-port sweep of all 16 codes, as above. An ac run at
2.44 GHz then drives SRCP through the detector's own 40 fF MIM (`cap_cmim`, 5.2 by 5.2 um) and SRCN
through another in antiphase, with both 50 ohm source halves in place and silent and no other part of
the detector present. The phase is that of v(xdut.gp) - v(srcp) against the drive, at codes p - 2 to
p + 2, and the change a code is the mean over those four steps. Last, the detector's decision
(`study/lo.py`, unchanged) is taken at the same five codes. The zero of OUTA - OUTB is interpolated
between the two neighbouring codes whose outputs differ in sign, and it is extrapolated from a straight
line through the five outputs where they keep one sign.

| corner | p | Sdd11 in band at p (dB) | vgs at p for 1 V of drive (mV) | vgs lags the drive at p (deg) | lag added a code (deg) | OUTA - OUTB at p - 2 to p + 2 (code: mV) | zero of OUTA - OUTB against p (codes) | loop lag at that zero (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | -22.2 | 7.80 | 95.0 | 1.50 | 5: -0.359, 6: -0.286, 7: -0.217, 8: -0.150, 9: -0.087 | +3.2 (extrapolated) | 99.9 |
| ss_hot | 9 | -23.4 | 7.66 | 94.8 | 1.43 | 7: -0.106, 8: -0.070, 9: -0.036, 10: -0.003, 11: +0.028 | +1.1 | 96.4 |
| ff_cold | 5 | -20.7 | 8.00 | 95.7 | 1.60 | 3: -0.764, 4: -0.648, 5: -0.537, 6: -0.431, 7: -0.331 | +5.0 (extrapolated) | 103.7 |
| ss_cold | 5 | -22.6 | 8.55 | 96.2 | 1.71 | 3: -0.361, 4: -0.278, 5: -0.200, 6: -0.125, 7: -0.055 | +2.7 (extrapolated) | 100.7 |
| x_ss_cold_bcs | 7 | -22.8 | 7.09 | 95.1 | 1.36 | 5: -0.175, 6: -0.122, 7: -0.071, 8: -0.023, 9: +0.023 | +1.5 | 97.1 |
| x_ff_hot_lv | 7 | -23.5 | 7.98 | 95.4 | 1.53 | 5: -0.305, 6: -0.247, 7: -0.193, 8: -0.141, 9: -0.092 | +3.7 (extrapolated) | 101.0 |
| x_ss_hot_wcs | 6 | -23.5 | 9.29 | 94.9 | 1.82 | 4: -0.267, 5: -0.209, 6: -0.155, 7: -0.104, 8: -0.056 | +3.0 (extrapolated) | 100.4 |
| x_ff_cold_bcs | 8 | -20.5 | 6.60 | 96.0 | 1.25 | 6: -0.403, 7: -0.332, 8: -0.265, 9: -0.199, 10: -0.137 | +4.0 (extrapolated) | 101.0 |

At the production code the gate-source voltage lags the drive by 94.8 to 96.2 degrees over these corners
(98.0 to 100.3 on the first-cut loop), and each code adds 1.25 to 1.82 degrees (1.6 to 2.3 before). Around p
the mixer's output moves 0.033 to 0.108 mV a code (0.04 to 0.12 before), and its zero lies 1.1 to 5.0 codes
from p (1.5 codes below to 2.9 above the production code before). At tt, ff_cold, ss_cold, x_ff_hot_lv,
x_ss_hot_wcs and x_ff_cold_bcs OUTA - OUTB keeps one sign from p - 2 to p + 2, and the zero given is
extrapolated.

Read on the ac lags, the detector balances where the loop lags the drive by 96.4 to 103.7 degrees. The ac
run holds the injection alone, so this spread is the detector's own: its rc lag, the sense and mixer path,
and what the ac run leaves out (the sense finger's load, the drive's harmonics).

A search lands within two codes of p when the latch decides rightly at both p - 2 (resonance above 2.44 GHz)
and p + 2 (below). It does so at 1 of the 8 corners run (ss_hot). At p + 2 it reads the resonance as above
2.44 GHz at tt, ff_cold, ss_cold, x_ss_cold_bcs, x_ff_hot_lv, x_ss_hot_wcs and x_ff_cold_bcs. The latch's
decision differs from the sign of OUTA - OUTB at x_ss_cold_bcs code 9 (+0.023 mV, DEC 0).

![OUTA - OUTB against the code less p, present loop](search_loop.png)

CPU time (s) of each run's ngspice processes on one thread, and the run's wall time. A retry is counted
in its decision's CPU time, as above.

| corner | sweep | ac runs | decisions (code: s) | decisions retried | CPU in all | wall (min) |
|---|---|---|---|---|---|---|
| tt | 53 | 18.4 | 5: 106, 6: 51, 7: 42, 8: 50, 9: 56 | 0 | 377 | 6.3 |
| ss_hot | 52 | 21.2 | 7: 69, 8: 54, 9: 56, 10: 54, 11: 50 | 1 | 357 | 6.0 |
| ff_cold | 61 | 18.1 | 3: 56, 4: 72, 5: 58, 6: 70, 7: 70 | 0 | 405 | 6.8 |
| ss_cold | 59 | 19.0 | 3: 80, 4: 67, 5: 95, 6: 77, 7: 74 | 2 | 472 | 7.9 |
| x_ss_cold_bcs | 57 | 21.3 | 5: 84, 6: 67, 7: 75, 8: 69, 9: 75 | 1 | 449 | 7.5 |
| x_ff_hot_lv | 73 | 21.1 | 5: 82, 6: 54, 7: 72, 8: 74, 9: 72 | 1 | 448 | 7.5 |
| x_ss_hot_wcs | 63 | 20.2 | 4: 77, 5: 78, 6: 81, 7: 69, 8: 58 | 2 | 445 | 7.4 |
| x_ff_cold_bcs | 72 | 22.3 | 6: 78, 7: 86, 8: 54, 9: 55, 10: 57 | 0 | 425 | 7.1 |

Every corner's run ended with all its figures.

<!-- end of the present loop -->

<!-- decisions of the resonance detector: typed out by study/decide_record.py -->

## Decisions of the resonance detector

The search lands within two codes of the production pick p when the detector of `bistune_diff` in its second
form (`spice/resonance_detector.spice`, `spice/lo_drive.spice` and `spice/detector_comparator.spice`)
decides rightly at p - 2 (resonance above 2.44 GHz) and at p + 2 (below). Bench `decide`
(`benches/decide.py`) takes p from the run's own Sdd11 sweep of all 16 codes, then both decisions in one
transient with the detector on, after a discarded start cycle. Benches `decide_plus2` and `decide_minus2`
are the same with the radio's LO Q delayed by 2 degrees more and 2 degrees less than its quarter period, and
`decide_duty55` is the same with CLK at 55 % duty instead of 45 %, which moves the strobe, since CLK's
falling edge fires it. This section is typed out by `study/decide_record.py` from the runs of `make
decide-record` (configuration `study/decide.toml`) made at commit 7f372cc starting 2026-12-25 15:57 UTC:
`decide` at tt over 15 fixed-seed mismatch samples (seeds 1 to 15), at ss_hot over 5 fixed-seed mismatch
samples (seeds 1 to 5) and nominal at x_ss_cold_bcs, x_ff_hot_lv, x_ss_hot_wcs and x_ff_cold_bcs and
`decide_duty55` at tt, ss_hot, ff_cold and ss_cold. Every figure is from a netlist that the logs do not name
on `benches/board_diff.spice`.

A margin is the comparator's input at the strobe of a decision in mV (margin_low at p - 2, margin_high at p
+ 2), signed so that a positive margin calls the decision rightly. One code's signal is estimated as
(margin_low + margin_high) / 4, since the two decisions lie four codes apart. The residual is the offset of
the comparator's zero against p in codes, 2 (margin_low - margin_high) / (margin_low + margin_high),
positive above p, and undefined (n/a) where the two margins cancel. A negative signal means that the
comparator's input moved against the code between the two decisions. Sigma is the sample standard deviation
(n - 1).

| run | quadrature error (deg) | CLK duty (%) | p | decisions right | margin at p - 2 (mV) | margin at p + 2 (mV) | residual (codes) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, sample 1 | +0 | 45 | 7 | 2 | +26.332 | +87.453 | -1.07 | 520 |
| tt, sample 2 | +0 | 45 | 7 | 2 | +34.102 | +77.539 | -0.78 | 499 |
| tt, sample 3 | +0 | 45 | 7 | 2 | +30.815 | +75.356 | -0.84 | 483 |
| tt, sample 4 | +0 | 45 | 7 | 2 | +37.929 | +89.402 | -0.81 | 497 |
| tt, sample 5 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 6 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 7 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 8 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 9 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 10 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 11 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 12 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 13 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 14 | +0 | 45 | failed |  |  |  |  |  |
| tt, sample 15 | +0 | 45 | failed |  |  |  |  |  |
| ss_hot, sample 1 | +0 | 45 | failed |  |  |  |  |  |
| ss_hot, sample 2 | +0 | 45 | 8 | 2 | +16.933 | +10.486 | +0.47 | 539 |
| ss_hot, sample 3 | +0 | 45 | failed |  |  |  |  |  |
| ss_hot, sample 4 | +0 | 45 | failed |  |  |  |  |  |
| ss_hot, sample 5 | +0 | 45 | failed |  |  |  |  |  |
| x_ss_cold_bcs | +0 | 45 | failed |  |  |  |  |  |
| x_ff_hot_lv | +0 | 45 | failed |  |  |  |  |  |
| x_ss_hot_wcs | +0 | 45 | failed |  |  |  |  |  |
| x_ff_cold_bcs | +0 | 45 | failed |  |  |  |  |  |
| tt | +0 | 55 | failed |  |  |  |  |  |
| ss_hot | +0 | 55 | failed |  |  |  |  |  |
| ff_cold | +0 | 55 | failed |  |  |  |  |  |
| ss_cold | +0 | 55 | failed |  |  |  |  |  |

Every run that ended decided rightly at both codes.

Runs that failed or were not run, with the reason their logs give:

- tt, sample 5 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- tt, sample 6 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- tt, sample 7 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- tt, sample 8 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- tt, sample 9 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 10 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 11 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 12 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 13 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 14 (`decide`): signoff sim ended with status 143 (no command.log)
- tt, sample 15 (`decide`): signoff sim ended with status 143 (no command.log)
- ss_hot, sample 1 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- ss_hot, sample 3 (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- ss_hot, sample 4 (`decide`): signoff sim ended with status 143 (no command.log)
- ss_hot, sample 5 (`decide`): signoff sim ended with status 143 (no command.log)
- x_ss_cold_bcs (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- x_ff_hot_lv (`decide`): signoff sim ended with status 143 (the bench printed nothing)
- x_ss_hot_wcs (`decide`): not run
- x_ff_cold_bcs (`decide`): not run
- tt (`decide_duty55`): not run
- ss_hot (`decide_duty55`): not run
- ff_cold (`decide_duty55`): not run
- ss_cold (`decide_duty55`): not run

### Mismatch samples

Of the 15 mismatch samples at tt, 4 ended with their figures and 4 decided rightly at both codes.

| figure over the samples at tt | mean | sigma |
|---|---|---|
| margin at p - 2 (mV) | +32.295 | 4.925 |
| margin at p + 2 (mV) | +82.437 | 7.019 |
| one code's signal (mV) | +28.683 | 2.248 |
| residual (codes) | -0.87 | 0.14 |

Of the 5 mismatch samples at ss_hot, 1 ended with their figures and 1 decided rightly at both codes.

| figure over the samples at ss_hot | mean | sigma |
|---|---|---|
| margin at p - 2 (mV) | +16.933 | n/a |
| margin at p + 2 (mV) | +10.486 | n/a |
| one code's signal (mV) | +6.855 | n/a |
| residual (codes) | +0.47 | n/a |

The detector's budget allows a residual sigma of a third of a code in every set.

### CLK duty

Each margin of a run at another CLK duty is compared with that of `decide` (45 %) at the same corner. A
change is the margin at the other duty less that at 45 %, and in codes it is divided by that corner's one
code's signal from the 45 % run.

| corner | CLK duty (%) | one code's signal at 45 % (mV) | change at p - 2 (mV) | change at p - 2 (codes) | change at p + 2 (mV) | change at p + 2 (codes) | verdict |
|---|---|---|---|---|---|---|---|
| tt | 55 |  |  |  |  |  | no figures from `decide` |
| ss_hot | 55 |  |  |  |  |  | no figures from `decide` |
| ff_cold | 55 |  |  |  |  |  | no figures from `decide` |
| ss_cold | 55 |  |  |  |  |  | no figures from `decide` |

The aim is a change within 0.1 code at both decisions (design review R49). Not judged: tt (no figures from
`decide`), ss_hot (no figures from `decide`), ff_cold (no figures from `decide`) and ss_cold (no figures
from `decide`).

### Budget

The budget holds the comparator's zero within 1 code of p at the locked corners and the crossings, and
within 1.5 codes with 2 degrees of quadrature error either way. It is checked on every nominal run at 45 %
duty with the residual of the run table. A run at another CLK duty is judged only by its change against 45
%.

| run | bench | quadrature error (deg) | residual (codes) | budget (codes, either way) | verdict |
|---|---|---|---|---|---|
| x_ss_cold_bcs | `decide` | +0 | failed | 1 | no figures |
| x_ff_hot_lv | `decide` | +0 | failed | 1 | no figures |
| x_ss_hot_wcs | `decide` | +0 | failed | 1 | no figures |
| x_ff_cold_bcs | `decide` | +0 | failed | 1 | no figures |

Of the 0 runs with figures, 0 meet the budget. None misses it. No figures, so not judged: x_ss_cold_bcs
(`decide`), x_ff_hot_lv (`decide`), x_ss_hot_wcs (`decide`) and x_ff_cold_bcs (`decide`).

### Current and CPU

The detector drew 1.56 to 2.12 mA while deciding (idd_search_ma). CPU is that of a run's ngspice processes
on one thread, the sweep included: 483 to 539 s a run, 42 min in all.

<!-- end of the decisions of the resonance detector -->

The runs of this record at 7f372cc were stopped at 17:09 UTC, before most had ended, so that the CI run of commit 2544289 could finish on the machine's 8 cores; the runs listed as ended with status 143 are those. The first form's record (commit ccad9a4: 30 samples at tt, 21 of them right at both codes, residual sigma 1.40 codes) is in the history of this page.

<!-- the first form's spread by part: typed out by study/spread_record.py -->

## The first form's spread by part

Bench `decide_p` (`benches/decide.py --code 7`) takes one decision at p = 7, the production pick of every
sample at tt in the first form's record (make decide-record at ccad9a4), and prints the comparator's input at its strobe (input_mv), positive where
the comparator's zero lies above p. The `steady_*` benches run the same decision on a copy of the netlist in
which the kit's mismatch is off for one group of the detector's devices (`--steady`). Their model copy still
takes every device's draws, scaled to nothing where mm_ok is 0, so the other devices keep the draws of the
same sample as drawn. The difference of a sample as drawn less the same sample with a part steady is then
that part's own share of its input.

This section is typed out by `study/spread_record.py` from the runs of `make spread-record` (configuration
`study/decide.toml`) made at commit 5acbc28 starting 2026-12-25 12:49 UTC: `decide_p` once without mismatch,
`steady_lo` (the lo inputs, injection paths and demodulation paths steady) over 30 fixed-seed mismatch
samples (seeds 1 to 30), and `decide_p`, `steady_lo_inputs` (lo inputs), `steady_injection` (injection
paths), `steady_demodulation` (demodulation paths), `steady_quad` (quad), `steady_sense` (sense) and
`steady_gain` (gain) over 10 samples (seeds 1 to 10). Every figure is from the schematic of `bistune_diff`
on `benches/board_diff.spice` at tt. Codes are the input divided by one code's signal, 28.934 mV, which is
the mean over the 30 samples at tt of `make decide-record` at ccad9a4 (schematic), a constant of the script.
Sigma is the sample standard deviation (n - 1).

Without mismatch the input at p = 7 is +23.002 (+0.79) mV (codes), with the detector drawing 2.55 mA.

The input at p = 7 in mV (codes) for each sample, as drawn and with each part steady:

| sample | as drawn | lo inputs steady | injection paths steady | demodulation paths steady | quad steady | sense steady | gain steady |
|---|---|---|---|---|---|---|---|
| 1 | -79.672 (-2.75) | -79.577 (-2.75) | +2.610 (+0.09) | -53.538 (-1.85) | -78.494 (-2.71) | -86.254 (-2.98) | -79.772 (-2.76) |
| 2 | +62.935 (+2.18) | +63.639 (+2.20) | +42.911 (+1.48) | +15.185 (+0.52) | +66.665 (+2.30) | +84.615 (+2.92) | +65.030 (+2.25) |
| 3 | -5.025 (-0.17) | -4.406 (-0.15) | +22.847 (+0.79) | +3.771 (+0.13) | -6.116 (-0.21) | -12.731 (-0.44) | -5.066 (-0.18) |
| 4 | +0.371 (+0.01) | +0.435 (+0.02) | +57.040 (+1.97) | -29.177 (-1.01) | +0.640 (+0.02) | -3.997 (-0.14) | +0.402 (+0.01) |
| 5 | +66.966 (+2.31) | +68.113 (+2.35) | +82.251 (+2.84) | +2.083 (+0.07) | +82.875 (+2.86) | +68.963 (+2.38) | +62.396 (+2.16) |
| 6 | +28.859 (+1.00) | +28.811 (+1.00) | +38.556 (+1.33) | +24.170 (+0.84) | +27.842 (+0.96) | +22.064 (+0.76) | +28.769 (+0.99) |
| 7 | +24.272 (+0.84) | +24.751 (+0.86) | +34.921 (+1.21) | +5.885 (+0.20) | +24.578 (+0.85) | +30.372 (+1.05) | +24.640 (+0.85) |
| 8 | -23.743 (-0.82) | -23.567 (-0.81) | -32.830 (-1.13) | +21.408 (+0.74) | -32.853 (-1.14) | -22.634 (-0.78) | -28.305 (-0.98) |
| 9 | +29.341 (+1.01) | +29.373 (+1.02) | +21.464 (+0.74) | +34.174 (+1.18) | +32.520 (+1.12) | +25.155 (+0.87) | +29.563 (+1.02) |
| 10 | +18.268 (+0.63) | +17.794 (+0.61) | +37.617 (+1.30) | +2.140 (+0.07) | +21.072 (+0.73) | +18.266 (+0.63) | +17.896 (+0.62) |

Over the samples that finished both as drawn and with the part steady, the sigma of the input in mV (codes)
each way, and of the difference as drawn less steady, the part's own share:

| part steady | samples | as drawn | part steady | as drawn less steady |
|---|---|---|---|---|
| lo inputs | 10 | 42.813 (1.48) | 43.008 (1.49) | 0.462 (0.02) |
| injection paths | 10 | 42.813 (1.48) | 30.912 (1.07) | 31.098 (1.07) |
| demodulation paths | 10 | 42.813 (1.48) | 26.137 (0.90) | 33.124 (1.14) |
| quad | 10 | 42.813 (1.48) | 46.604 (1.61) | 6.197 (0.21) |
| sense | 10 | 42.813 (1.48) | 48.176 (1.67) | 8.805 (0.30) |
| gain | 10 | 42.813 (1.48) | 42.955 (1.48) | 2.148 (0.07) |

With the lo paths steady (steady_lo), 30 of the 30 samples ended with their figures. Their input has a mean
of +22.659 (+0.78) and a sigma of 11.389 (0.39) mV (codes), against the residual sigma of 1.40 codes from
two decisions at p - 2 and p + 2 with every device drawn (30 samples, `make decide-record` at ccad9a4).

| sample | steady_lo: input in mV (codes) |
|---|---|
| 1 | +28.370 (+0.98) |
| 2 | -4.951 (-0.17) |
| 3 | +32.076 (+1.11) |
| 4 | +27.853 (+0.96) |
| 5 | +19.351 (+0.67) |
| 6 | +33.688 (+1.16) |
| 7 | +17.119 (+0.59) |
| 8 | +11.405 (+0.39) |
| 9 | +26.359 (+0.91) |
| 10 | +22.043 (+0.76) |
| 11 | +20.748 (+0.72) |
| 12 | +25.071 (+0.87) |
| 13 | +21.073 (+0.73) |
| 14 | +53.685 (+1.86) |
| 15 | +33.113 (+1.14) |
| 16 | +23.988 (+0.83) |
| 17 | +11.256 (+0.39) |
| 18 | +14.684 (+0.51) |
| 19 | +25.446 (+0.88) |
| 20 | +9.664 (+0.33) |
| 21 | +35.972 (+1.24) |
| 22 | +33.788 (+1.17) |
| 23 | +6.697 (+0.23) |
| 24 | +28.279 (+0.98) |
| 25 | +24.474 (+0.85) |
| 26 | +32.659 (+1.13) |
| 27 | +9.162 (+0.32) |
| 28 | +21.284 (+0.74) |
| 29 | +8.558 (+0.30) |
| 30 | +26.847 (+0.93) |

The detector drew 2.54 to 2.57 mA while deciding (idd_search_ma). CPU is that of a run's ngspice processes
on one thread: 193 to 389 s a run, 392 min in all over 101 runs.

Every run ended with all its figures.

<!-- end of the first form's spread by part -->

## Whole searches

Bench `search` (`benches/search.py`) runs the whole start-up search of `bistune_diff` from power-up, with
`trim_search` in d_cosim driving the detector, and then measures the gain of a tone at the code it found.
`make whole-search` runs it over mismatch samples at tt and once at each crossing. Its samples are those of
`decide` with the same seeds, so a sample whose decisions at p - 2 and p + 2 are not both right (the
detector's mismatch spread, in `signoff/pending`) is expected to land more than two codes from p.

<!-- whole searches: typed out by study/whole_search_record.py -->

This section is typed out by `study/whole_search_record.py` from the runs of `make whole-search` (bench
`search` of `study/decide.toml`) made at commit d9a7360 starting 2026-12-25 09:50 UTC: at tt over 5
fixed-seed mismatch samples (seeds 1 to 5) and once at x_ss_cold_bcs, x_ff_hot_lv, x_ss_hot_wcs and
x_ff_cold_bcs. Every figure is from the schematic of `bistune_diff`, not the extracted core, on
`benches/board_diff.spice`.

The error is the code found less p, the production pick from the run's own Sdd11 sweep of all 16 codes.
Sdd11 is the worst over 2.40 to 2.48 GHz at the code found, the cycles are CLK rising edges from the release
of RST_N to DONE, and the gain is that of the tone at 2.44 GHz after DONE. The verdict names each miss: an
error beyond 2 codes either way, Sdd11 above -13 dB, more than 128 cycles or a gain below 12 dB. CPU is that
of the run's ngspice processes on one thread, the sweep included.

| run | code found | p | error (codes) | Sdd11 at the code found (dB) | cycles to DONE | gain (dB) | IDD (mA) | CPU (s) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt, sample 1 | 4 | 7 | -3 | -17.5 | 75 | 16.93 | 11.11 | 1334 | code error -3 |
| tt, sample 2 | 8 | 7 | +1 | -19.9 | 75 | 16.53 | 11.31 | 1323 | met |
| tt, sample 3 | 7 | 7 | +0 | -22.3 | 75 | 16.46 | 10.32 | 1381 | met |
| tt, sample 4 | 6 | 7 | -1 | -21.2 | 75 | 16.71 | 10.72 | 1342 | met |
| tt, sample 5 | 11 | 7 | +4 | -15.8 | 75 | 16.07 | 10.55 | 1387 | code error +4 |
| x_ss_cold_bcs | 8 | 7 | +1 | -21.0 | 75 | 15.65 | 10.85 | 1314 | met |
| x_ff_hot_lv | 7 | 6 | +1 | -21.7 | 75 | 16.13 | 10.82 | 1315 | met |
| x_ss_hot_wcs | 5 | 5 | +0 | -22.3 | 75 | 16.31 | 10.94 | 1279 | met |
| x_ff_cold_bcs | 7 | 7 | +0 | -20.5 | 75 | 16.44 | 10.74 | 1308 | met |

Of the 9 runs asked for, 9 ended with their figures (0 did not), 7 landed within 2 codes of p and 7 met
every bar. The largest error is +4 (tt, sample 5), the highest Sdd11 -15.8 dB (tt, sample 5), the most
cycles 75 (tt, sample 1) and the lowest gain 15.65 dB (x_ss_cold_bcs).

<!-- end of the whole searches -->

## Normal operation

Capacitance added at each node, from the admittance of an ac run at 2.44 GHz with the detector off against
the core without it, and NF at tt (both 50 ohm source halves at 290 K by `dtemp`, output between OUTP and
OUTN, code 11), from `study/load.py`:

| detector | added at GP (fF) | added at GN (fF) | added at SRCP (fF) | NF (dB) | NF added (dB) |
|---|---|---|---|---|---|
| LO detector, off | +1.11 | +1.11 | +137.1 | 1.579 | +0.019 |
| oscillation detector, off | -6.86 | -6.93 | +42.3 | 1.576 | +0.016 |

The core alone reads NF 1.560 dB and 10.43 mA from the supply at code 11.

Each figure is the change of the node's whole susceptance to ground divided by 2 pi f, so it also carries
the detector's effect on the network around the node. At the source that is more than the LO detector's
own 40 fF MIM and sense finger, and the oscillation detector's switch junctions at the sources read as less
capacitance at the gates.

The LO detector draws 0.96 mA while searching (the highest supply current of its decisions,
less the core's).

## Time

A start transient pulls OUTA - OUTB negative for the first few nanoseconds after the equalizer's
release, so an output of 0.03 mV or more settles within 6 ns and one nearer zero can take the whole
window. The bench runs 17.8 ns of RF time a decision, within one CLK cycle, so a search of 64 cycles of
wait and four one-cycle decisions takes 68 cycles. In CI it is the wait (2 us) and four decisions. The
wait was simulated as a power-up from 0 V with the LO gated off (`study/wait.py`, tt, the gate at
0.7214 V at its end); without the LO the time steps are long, and its CPU time stands for every corner.

| corner | CPU a decision (s) | CPU of the wait (s) | CPU of a whole search (min) |
|---|---|---|---|
| tt | 57 | 34 | 4.4 |
| ss_hot | 59 | 34 | 4.5 |
| ff_cold | 57 | 34 | 4.4 |
| ss_cold | 61 | 34 | 4.6 |
| x_ss_cold_bcs | 72 | 34 | 5.4 |
| x_ff_hot_lv | 68 | 34 | 5.1 |
| x_ss_hot_wcs | 75 | 34 | 5.6 |
| x_ff_cold_bcs | 82 | 34 | 6.0 |

## Oscillation detector

Two MIMs from SRCP and SRCN meet at an NMOS switch of 200 um, so that with EN high each source sees about
-j30 ohm instead of its bond wire. M1's own gm then gives -gm X_gs X_s of real part, and no current is
added. Off, the switch leaves its junctions in series with the MIMs. The loop's resistance at its
reactance zero with the detector on (`study/osc_loop.py`, differential, the 100 ohm source included) stays
positive at every corner:

| corner | code 8: reactance zero (GHz) | code 8: loop resistance (ohm) | code 12: reactance zero (GHz) | code 12: loop resistance (ohm) |
|---|---|---|---|---|
| tt | 2.8189 | 42.94 | 2.7647 | 41.24 |
| ss_hot | 2.8756 | 61.57 | 2.8260 | 61.65 |
| ff_cold | 2.7449 | 33.53 | 2.6867 | 30.87 |
| ss_cold | 2.7216 | 52.91 | 2.6617 | 52.05 |
| x_ss_cold_bcs | 2.8799 | 49.95 | 2.8342 | 49.05 |
| x_ff_hot_lv | 2.8047 | 53.31 | 2.7500 | 52.66 |
| x_ss_hot_wcs | 2.7228 | 64.93 | 2.6580 | 65.04 |
| x_ff_cold_bcs | 2.9110 | 29.69 | 2.8666 | 26.87 |

A transient at tt, code 11, with a seeded noise kick of the two source halves for the first 2 ns, reads
peak differential gate voltage 26 uV after 16 ns, 32 s of CPU. An earlier cut with 6.5 pF MIMs gave -58 ohm of differential input resistance at 2.44 GHz at
tt (+42 ohm with the source) and a kick that also died away at code 10 (26 uV after 16 ns, 33 s of CPU).
The series negative resistance that M1 can give is bounded by gm X_gs X_s, where gm X_gs is about 3.3
because the core is matched (gm Ls / Ct = 50 ohm). Making X_s larger moves the reactance zero up (2.66 to
2.91 GHz here), where the capacitor's reactance falls again. A separate transconductor that senses the
gate-source voltage and drives the source bond wire needs gm of about 60 mS a half for -150 ohm, far over
the 3 mA budget, and any phase it adds moves the oscillation one code for every 4 ohm of reactance. The
detector therefore chose no code at any corner, and its counting window (250 ns for a quarter of a code
against CLK) was not simulated.

## Chosen method

The LO detector is chosen, for these reasons:

- It measures the loop's series reactance: the injection is a series voltage, and the sensing is the
  gate-source voltage of the loop's own device.
- Injection and demodulation share one pair of drive nodes, so the loop's phase is compared with the LO's
  own phase. The loop's phase at the production code varies only from 98.0 to 100.3 degrees (ac) over the
  eight corners, so one fixed lag can serve them all; the transient's balance drifts more, as shown above.
- It chose within two codes of the production sweep at the four locked corners and the four crossings,
  with Sdd11 in band at -15.7 dB or better.
- A decision settles within one CLK cycle of RF time, and a whole search costs 4.4 to 6.0 minutes of CPU
  a corner on the schematic, while an oscillation counted against CLK needs 250 ns a decision.
- Off, it adds about 1 fF at each gate and 0.02 dB of NF, and it draws about 1 mA while searching.

The oscillation detector is dropped: with the 100 ohm source in place M1 cannot make the loop's
resistance negative, and a separate negative resistance costs more than the current budget.

## Findings for the plan

| finding | case | proposed change |
|---|---|---|
| The loop's phase at the matched code is 98 to 100 degrees, not 90 | an unturned mixer balanced at code 5 at tt against the sweep's 11 | the mixer's drive lags the injection by 12 degrees (an rppd and the coupling MIM); the lag's rc moves with the res and cap corners and must be checked in mismatch |
| The balance drifts over the corners | its zero lies 1.5 codes below (x_ss_cold_bcs) to 2.9 codes above (ff_cold) the production code; chosen codes +2 at ff_cold and x_ff_hot_lv | a lag set by a ratio rather than an rc product, or a target phase trimmed at tt, before mismatch is added |
| One code is about 2 degrees of loop phase, and 0.04 to 0.12 mV at the mixer's output | the latch decides inputs within 0.05 mV of zero either way, and mismatch was not simulated | chop the decision: demodulate with LOP/LON swapped for half the window and take the difference, so the quad, load and latch offsets cancel; more injection or gain ahead of the latch |
| Transients of the core from its operating point stop at their first step | 'timestep too small' at t = 40 to 50 fs at ff_cold, x_ss_hot_wcs and x_ff_cold_bcs, and in 14 of the 48 decisions of the study on a first attempt | the whole-circuit search bench starts the LO 100 ps after the operating point and carries rshunt=1e10 |
| A decision fits in one CLK cycle, and the search in 68 | 17.8 ns of RF time a decision, 4.4 to 6.0 min of CPU a whole search a corner | the search bench runs once a corner in CI with the wait simulated without the LO |
| A negative resistance in series with the loop cannot come from M1 with the source connected | the loop keeps +27 to +65 ohm at its reactance zero at every corner | the oscillation method is dropped from the plan |
| The reactance zero moves 21 to 32 MHz a code near the production code | the production sweep at eight corners | the search's decisions have about 2 degrees a code to work with; the trim step row is the `trim_diff` bench's |
