# Bistune

Bistune is a trimmable low-noise amplifier for the 2.4 GHz ISM band on IHP SG13G2, built from sg13_lv
MOS on a 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). It comes in two variants. Bistune (`bistune`) is a
single-ended cascode with inductive source degeneration. Bistune-D (`bistune_diff`) drives two halves of
the stage in antiphase from a 100 ohm balanced source, so the differential signal current stays off the
die's supply and ground bond wires. Both analog cores are drawn, and their rows are taken on the extracted
netlists. Bistune-D carries a resonance detector for a start-up trim search: the radio's LO, injected in
series with each half's input loop and demodulated from the loop's gate-source voltage, tells whether the
loop resonates above or below 2.44 GHz at the code under test (`doc/differential.md`). With MODE high its
logic, `trim_search`, runs that search after each reset and sets the code itself; with MODE low the pins set
it, as in Bistune.

The input match rests on the gate-source capacitance, which drifts with process, temperature and layout,
so a 4-bit binary MIM bank from gate to source re-centres it. The trim code is set by four static pins (T3
is the MSB), and in Bistune-D the two banks, one a half, follow the same pins. Higher codes add capacitance
and lower the frequency of the S11 minimum. The code for a part is chosen in production from an S11 sweep
of all 16 codes: the code whose worst S11 over 2.40 to 2.48 GHz is least (`model/trim.py`). Bistune-D is
picked the same way on Sdd11.

## Block diagram

Bistune:

```
 50 ohm --[Lg 10.8 nH, Q 30]-- RFIN --||Cdc 3.3 pF--+-- G                        VDD --[Ld 10 nH, Q 8]--+
 source      (off-chip)                             |   |                                                |
                                      Rb 62 kohm ---+  trim_bank (G to S,   M2 cascode <- VCAS    OUT ---+--[Rq]-- VDD
                                      (lna_bias)       T3..T0, 12.6 fF      M1, 60 x 2 um, rfmode     +-- 100 fF mixer input
       IREF 200 uA -> lna_bias: cascoded replica 1:30, VB decap,   units)   |
                      VCAS branch with 16 pF decap                   SRC --+--[Ls 1.4 nH bond wire, Q 20]-- ground
       VDD --||40 pF--[7 ohm]-- VSS  (damped supply decap on the die)
```

Bistune-D:

```
 100 ohm balanced source (the balun is the board's)
  P: --[Lg 11.55 nH, Q 30]-- RFINP --||Cdc 3.3 pF-- GP --+-- lna_half (52 x 2 um) -- OUTP --[Ld 10 nH]-- VDD, Rq 70 ohm, 100 fF
                                                         +-- trim_bank_diff (GP to SP, 7.6 fF units)
  N: --[Lg 11.55 nH, Q 30]-- RFINN --||Cdc 3.3 pF-- GN --+-- lna_half (52 x 2 um) -- OUTN --[Ld 10 nH]-- VDD, Rq 70 ohm, 100 fF
                                                         +-- trim_bank_diff (GN to SN, 7.6 fF units)
     SRCP --[Ls 1.35 nH]-- board ground, SRCN --[Ls 1.35 nH]-- board ground (side by side, k 0.3)
     lna_bias_diff: one replica 1:26, one Rb 62 kohm to each gate, VCAS shared with 16 pF
     VDD --||118 pF--[4.2 ohm]-- VSS (damped supply decap), T3..T0 to both banks
     resonance_detector (no drive node switches with EN low), for the start-up search:
       LO I and inverted LO Q drive nodes (lo_drive, gated by EN) --||120 fF and 34.6 fF-- plate,
       plate --[40 um switch, a or b by CHOP]-- SP or SN; the same LO I nodes --||40 fF-- quad gates
       GP-SP, GN-SN -- sense finger each -- quad -- 4 kohm, 0.5 pF -- two gain stages
       --||0.15 pF (held by EQB)-- auto-zeroed preamplifier, StrongARM comparator on STROBE -- latch -- DEC
     trim_search (rtl/trim_search.sv): CLK, RST_N, MODE, TPIN3..0, DEC -> T3..T0, EN, CHOP, EQB, STROBE, DONE
```

## Results

All figures are from one run of `.ci/run` on a clean clone of commit 7eb3d00 with an empty HOME on
2026-12-25; the CI run of commit 0174ab9, whose benches and netlists are the same, printed the same figures.
Both variants' figures are from the extracted cores: `signoff/bistune.toml` and `signoff/bistune_diff.toml`
simulate the extracted netlists of `build/bistune.gds` and `build/bistune_diff.gds` (signoff marks these
runs "configured"), and every Bistune figure equals that of the CI run of commit 15cd7e2. That run ended
`SIGNOFF PASS` for `bistune`, `bistune_core` and `bistune_diff_core`, and `bistune_diff` failed on one row,
the whole search's code at ss_cold, which now stands in `signoff/pending` (below). The Bistune-D figures are
taken with the resonance detector in place and off, but for the search's and the detector's rows, taken with
it on. Each figure is given at its worst corner, and the bench named beside it printed it. RF rows are taken
at the code the production picker chose at that corner and sample: 7 at tt, 8 at ss_hot, 6 at ff_cold and 5
at ss_cold for Bistune (`rf.code`), and 8 at tt, 9 at ss_hot, 6 at ff_cold and 5 at ss_cold for Bistune-D
(`rf_diff.code`).

| row | limit | Bistune (extracted) | Bistune-D (extracted) |
|---|---|---|---|
| S11 (Sdd11) over 2.40 to 2.48 GHz, picked code | at most -10 dB | -15.7 dB, ss_cold, code 5 (`rf.s11_band_max_db`) | -19.2 dB, ss_hot, code 9; -22.5 dB at tt (`rf_diff.sdd11_band_max_db`) |
| voltage gain at 2.44 GHz | at least 12 dB | 15.4 dB, ss_hot (`rf.gain_db`) | 14.4 dB, ss_hot; 16.0 dB at tt (`rf_diff.gain_db`) |
| voltage gain at 2.44 GHz, the project's ceiling | at most 20 dB | 18.2 dB, ff_cold (`rf.gain_db`) | no row; 17.2 dB at ff_cold (`rf_diff.gain_db`) |
| NF at 2.44 GHz | at most 3.5 dB | 1.98 dB, ss_hot (`rf.nf_db`) | 1.86 dB, ss_hot (`rf_diff.nf_db`) |
| IIP3 | at least -12 dBm | -3.9 dBm, tt (`iip3.iip3_dbm`) | -1.3 dBm, tt (`iip3_diff.iip3_dbm`) |
| supply plus reference current | at most 12 mA | 6.10 mA, tt (`func.idd_ma`) | 10.45 mA, tt (`func_diff.idd_ma`) |
| trim step, smallest | at least 10 MHz | 12.4 MHz, tt, 10 mismatch samples (`trim.step_min_mhz`) | 11.7 MHz, tt, 10 mismatch samples (`trim_diff.step_min_mhz`) |
| trim step, largest | at most 40 MHz | 16.1 MHz, tt, 10 mismatch samples (`trim.step_max_mhz`) | 14.5 MHz, tt, 10 mismatch samples (`trim_diff.step_max_mhz`) |
| mu, 0.1 to 10 GHz, all codes (Bistune-D: differential mode) | at least 1 | 1.64 at 0.53 GHz, code 0, ss_hot (`stab.mu_min`, `stab.mu_min_ghz`) | 1.84, ss_hot (`stab_diff.mu_dd_min`) |
| mu, common mode, 0.1 to 10 GHz, all codes | at least 1 | | 1.22 at 0.47 GHz, code 0, tt (`stab_diff.mu_cc_min`) |
| whole circuit from power-up, gain | at least 12 dB | 15.4 dB, ss_hot; 16.8 dB at tt (`func.gain_db`) | 14.5 dB, ss_hot; 16.0 dB at tt (`func_diff.gain_db`) |
| model NF against .noise | within 0.4 dB | 0.080 dB, ss_hot, model against extracted (`model.nf_error_db`) | not built |
| NF at tt (stretch) | at most 2.5 dB | 1.50 dB (`rf.nf_db`) | 1.41 dB (`rf_diff.nf_db`) |
| S11 (Sdd11) at mid-code (code 8), tt (stretch) | at most -10 dB | -19.6 dB (`rf.s11_mid_band_max_db`) | -22.5 dB (`rf_diff.sdd11_mid_band_max_db`) |
| core alone, supply plus reference current (`signoff/bistune_core.toml`, `signoff/bistune_diff_core.toml`) | at most 12 mA | 6.10 mA, tt (`idd.idd_ma`) | 10.45 mA, tt, code 7 (`idd_diff.idd_ma`) |
| code picked by the production sweep (the project's row) | 2 to 13 | | 5 (ss_cold) to 9 (ss_hot); 8 at tt (`rf_diff.code`) |
| start-up detector: both decisions right at p - 2 and p + 2, four locked corners (the project's row) | 2 right | | 2 right at all four; the least margin at the comparator's input 1.52 mV, ss_cold (`decide.decisions_right`, `decide.margin_high_mv`) |
| the same in five fixed-seed samples at tt (the project's row) | 2 right | | 2 right in all five; the least margin 3.20 mV, sample 3 (`decide`) |
| whole search from power-up, MODE high: code found less the production pick, four locked corners (the project's row) | -2 to 2 | | -1 at tt and ff_cold, 0 at ss_hot, +3 at ss_cold: missed at ss_cold (`search.code_error`, `signoff/pending`) |
| Sdd11 over 2.40 to 2.48 GHz at the code found (the project's row) | at most -13 dB | | -16.9 dB, ss_cold; -22.3 dB at tt (`search.sdd11_search_db`) |
| CLK cycles from RST_N's release to DONE (the project's row) | at most 128 | | 75 at every corner (`search.cycles`); 75 in the logic bench (`logic.cycles`) |
| function with MODE high: gain of a -40 dBm tone after DONE | at least 12 dB | | 14.37 dB, ss_hot; 16.09 dB at tt (`search.gain_db`) |
| supply plus reference current after DONE, the LO running and the tone on | at most 12 mA | | 10.52 mA, tt (`search.idd_ma`) |
| rise of the supply plus reference current when the LO starts with EN low, from LOIN and LOQN high (the project's row) | at most 10 uA | | 6.35 uA, ff_cold; 3.71 uA at tt (`lo_idle.idd_rise_ua`); from all four LO pins low the rise is larger and fails 10 uA at ff_cold (a start that `lo_idle` does not run) |
| start-up detector's comparator: offset at its input, sigma over 30 samples at tt and at ss_hot (the project's row) | at most 2.0 mV | | 0.59 mV at tt, 0.75 mV at ss_hot (30 samples each, the comparator drawn alone) (`comparator.offset_mv`) |
| search logic: failed checks and unknown outputs, RTL (the project's rows) | 0 and 0 | | 0 and 0 over 144 searches (`logic.failures`, `logic.x_outputs`) |

The gain ceiling is the project's own row, from the plan's budget: above about 20 dB the output stage would
set IIP3. The crossings of Bistune are in [doc/crossings.md](doc/crossings.md) and its figures at every corner in
[doc/datasheet.md](doc/datasheet.md). The budgets of Bistune-D are in [doc/differential.md](doc/differential.md).

`signoff/pending` holds no entry for Bistune: every row of its specification has its figure, and the model,
its row, the planted faults, the project's own rule script and the datasheet are built. For Bistune-D it
holds one row, the whole search's code at ss_cold (+3 against the row's 2, one attempt recorded); the logic's
pass through the kit's OpenROAD flow, the model and the two planted circuit faults, not built yet; the
detector's aims on the extracted core (a balance within one code of the production pick, missed at ff_cold,
-1.35, and ss_cold, +1.92 codes, and a residual of a third of a code, 0.44 over five samples), the timing
error's spread over the corners on the schematic, 2.87 ps against 0.6 ps, and the whole searches of mismatch
samples (outside CI); the plan's budgets of gain (14.4 dB at ss_hot against 15) and trim step (11.7 MHz
against 13) on the extracted core; and CI's time against the plan's 30 minutes (below).

## Start-up search (Bistune-D)

`trim_search` (`rtl/trim_search.sv`, synthesisable SystemVerilog) runs the search; the resonance detector
takes its decisions. Its pins, beside the amplifier's:

| pin | direction | what |
|---|---|---|
| CLK | in | the radio's reference clock, exactly 32 MHz, 45 to 55 % duty |
| RST_N | in | low: the logic is reset at once (code 1000 with MODE high; EN, CHOP, EQB, STROBE and DONE low); a release counts from the next CLK rising edge |
| MODE | in, static | high: the search sets the code; low: TPIN3..0 set it and DONE is high |
| TPIN3..TPIN0 | in, static | the code with MODE low (the production code or a fixed override) |
| DONE | out | high once the searched code is held, and at once with MODE low. Read it only after RST_N is released: while the supply ramps, MODE still reads low and DONE follows the supply |
| LOIP, LOIN, LOQP, LOQN | in | the radio's quadrature LO, which must run while EN is high (CLK edges 66 to 75 after the release) |

After RST_N rises with MODE high, counting CLK rising edges from the first one after the release (the code
is T3..T0, DEC the detector's decision):

| CLK edges | step | EN | CHOP, EQB | STROBE | code |
|---|---|---|---|---|---|
| 0 to 2 | RST_N and MODE pass two synchronising flip-flops | low | low | low | 1000 |
| 2 to 66 | the wait, 64 cycles | low | low | low | 1000 |
| 66 to 67 | the start cycle, discarded | high | low | low | 1000 |
| 67 to 68 | T3, half A | high | low | low | 1000 |
| 68 to 69 | T3, half B | high | high | CLK's low phase | 1000 |
| 69 | DEC high keeps T3, low clears it; T2 set | high | low | low | x100 |
| 69 to 75 | T2, T1 and T0 the same way, two cycles each | high | as for T3 | as for T3 | |
| 75 | T0 decided: DONE high, EN low | low | low | low | held until the next reset |

DONE rises at the 75th CLK edge after the release, 2.34 us at 32 MHz; the rows allow 128. While the part is
out of reset:

- MODE falling: the code follows TPIN and DONE is high at once, and EN, CHOP, EQB and STROBE fall at once;
  by the third CLK edge the logic is back at the start of its wait.
- MODE rising: DONE falls and the code goes to 1000 at once, and a new search runs as after a release of
  RST_N, DONE rising at the 75th CLK edge after MODE's rise.
- TPIN changing: with MODE low the code follows at once, with no CLK needed; with MODE high TPIN is ignored.
- RST_N low at any time stops a search; its release starts a new one from the wait.

The logic bench (`logic`, Icarus Verilog, 144 searches against a model of the detector) checks the outputs
four times a CLK cycle in each of these cases but one: it changes TPIN only with MODE low. `search` runs the
whole circuit from power-up (`doc/benches.md`).

On the drawn core, in the CI run of commit 7eb3d00 (extracted, `search` at the four locked corners, CLK at 45 %
duty, TPIN strapped to the far end of the bank), the search landed 1 code below the production pick at tt (7
against 8) and ff_cold (5 against 6), on it at ss_hot (9) and 3 codes above it at ss_cold (8 against 5),
beyond the row's 2, with Sdd11 in band at -16.9 dB or better at the code found, DONE 75 CLK edges after the
release at every corner, and 14.37 to 17.40 dB of gain after DONE. The search keeps the largest code below the
comparator's zero, which `decide` puts 0.89 code below p at tt and 1.92 codes above it at ss_cold
(`doc/differential.md`, "The drawn core"). On the schematic, in the CI run of commit 2544289, the second form
landed 2 codes below the pick at tt, 1 below at ss_hot and ff_cold and on it at ss_cold. With the first form, in the CI run of commit 15cd7e2,
the search found the production pick at tt (7) and ss_hot (8) and one
code above it at ff_cold and ss_cold (5 against 4), with Sdd11 in band at -19.6 dB or better at the code
found; DONE rose 75 CLK edges after the release at every corner, and the gain after DONE was 14.95 dB
(ss_hot) to 17.76 dB (ff_cold). Outside CI, `make whole-search` at commit d9a7360 ran the same bench on the
schematic at the four crossings, where it landed 0 or +1 code from the pick, and in five fixed-seed mismatch samples at tt:
three landed within one code, and samples 1 and 5 landed at -3 and +4 codes (Sdd11 -17.5 and -15.8 dB),
the two samples whose decisions at p - 2 and p + 2 `decide` also gets wrong (`doc/search_method.md`, "Whole
searches").

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Characterise the amplifier at the typical corner (every bench once, on the extracted core). The target
installs the Python packages it needs (numpy, scipy, scikit-rf, pytest, matplotlib) and draws the core
first, so on a fresh clone it is the only command needed:

    make characterise

On a fresh clone of commit e72b130 with an empty HOME it ran every bench once at tt and ended without error
in 9 minutes 49 seconds on 2026-12-24.

Run the tests and the whole sign-off on every configuration in `signoff/` (the command that CI runs). It
sets itself up the same way:

    make test

CI (`.ci/run`) checks the tools and the kit, installs the packages, checks that `spice/lna_stage.spice`,
`benches/stab.sp` and `benches/trim.sp` match their generators (`spice/lna_stage.py`, `benches/decks.py`),
and runs `make test`, which draws both cores (`make layout`), runs the project's rule script on them and runs
`signoff run` on `signoff/bistune.toml`, `signoff/bistune_core.toml`, `signoff/bistune_diff_core.toml` and
`signoff/bistune_diff.toml`: the first two one after the other on 2 cores, and beside them the last two one
after the other on 8 (`SIGNOFF_GROUPS` in the Makefile). The CI run of commit 7eb3d00 on a clean clone with an
empty HOME, nothing beside it, took 42 minutes 17 seconds of wall time on this machine's 8 cores on
2026-12-25, including the five planted faults, and the run of commit 0174ab9, which added the one row of
`signoff/pending` that the first run failed on, took 40 minutes 4 seconds, with six single-bench runs of the
variant started beside it at a lower priority (four of them ran out of their time-outs). Both are over the plan's aim of 30
minutes (the schematic's CI run of 2544289 took 43 minutes 2 seconds). No row leaves CI for time (design
review R51); the miss stands in `signoff/pending`. The run of 0174ab9 ended `SIGNOFF PASS` for `bistune`,
`bistune_core` and `bistune_diff_core`, and `SIGNOFF OPEN` for `bistune_diff`, whose one failed row (the
search's code at ss_cold) is listed in `signoff/pending`. On a slower machine the CI run of d31f6da ran out of
the variant's time-outs (doc/failures.md, "Benches"), so `signoff/bistune_diff.toml` sets `patience = 2`, which
doubles every tool's time-out. With it, the CI run of commit cbf3246 on a clean clone with an empty HOME took
99 minutes 26 seconds and passed (exit 0; `SIGNOFF PASS` for `bistune`, `bistune_core` and `bistune_diff_core`,
`SIGNOFF OPEN` for `bistune_diff` on the same row of `signoff/pending`); its four searches took 3344 to 3922 s
of wall time.

Each bench's CPU time, user and system, for one run at tt without mismatch: for Bistune, from `/usr/bin/time`
around `signoff sim CONFIG BENCH --corner tt --samples 0` on the clean clone of commit f225096 (four at a time on
the 8 cores; the benches include the extraction of the drawn core, a few seconds); for Bistune-D on the
extracted core, from `/usr/bin/time` around the same command on the tree of commit 0174ab9 (rf_diff beside
the CI run, the others four at a time after it), or, where named, as the bench printed it in the CI run of
0174ab9 (its ngspice processes alone):

| configuration | bench | CPU a run | runs in CI |
|---|---|---|---|
| `bistune` (extracted) | `rf` | 24 s | 4 corners |
| | `stab` | 21 s | 4 corners |
| | `trim` | 37 s | 10 samples at tt |
| | `func` | 108 s | 4 corners |
| | `iip3` | 190 s | tt |
| | `model` | 60 s | 4 corners |
| | `zin` | 3 s | none (no row reads it) |
| `bistune_core` (extracted) | `idd` | 4 s | tt |
| `bistune_diff_core` (extracted) | `idd_diff` | 14 s | tt |
| `bistune_diff` (extracted) | `rf_diff` | 142 s | 4 corners |
| | `stab_diff` | 87 s | 4 corners |
| | `trim_diff` | 153 s | 10 samples at tt |
| | `func_diff` | 289 s | 4 corners |
| | `iip3_diff` | 383 s | tt |
| | `decide` | 490 s printed (`decide.cpu_s`; 475 to 727 s over its nine runs) | 4 corners and 5 samples at tt |
| | `search` | 1183 s printed (`search.cpu_s`; 1183 to 1403 s at the four corners) | 4 corners |
| | `lo_idle` | 21.8 s printed (`lo_idle.cpu_s`; 16.2 to 31.3 s) | 4 corners |
| | `comparator` | 16 to 18 s a sample printed (`comparator.cpu_s`, the comparator drawn alone) | 30 samples at tt and 30 at ss_hot |
| | `logic` | 2 s (RTL, unchanged) | once (no corners) |

On the schematic, `rf_diff` took 147 s, `stab_diff` 120 s, `trim_diff` 192 s, `func_diff` 329 s and
`iip3_diff` 486 s under `/usr/bin/time` (clean clone of f225096), and in the CI run of 2544289 the decide runs
printed 402 to 595 s and the searches 1054 to 1187 s. Extraction did not double them: the extracted netlist
carries 1972 capacitors but the same devices.

## Documents

- [doc/datasheet.md](doc/datasheet.md): the datasheet of Bistune
- [doc/integration.md](doc/integration.md): blocks, ports and the board each variant expects
- [doc/layout.md](doc/layout.md): the drawn core and its checks
- [doc/benches.md](doc/benches.md): benches, how the figures are taken, crossings, model and planted faults
- [doc/differential.md](doc/differential.md): Bistune-D, its design budgets and its start-up search
- [doc/failures.md](doc/failures.md): design failures, with cause and fix
- [doc/design_review.rst](doc/design_review.rst): review findings and their fixes
