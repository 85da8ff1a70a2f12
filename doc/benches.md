# Benches

The benches of Bistune are configured in `signoff/bistune.toml` and simulate the extracted core on the board
of `benches/board.spice`. `signoff sim signoff/bistune.toml BENCH --schematic` runs a bench on the schematic
instead of the extracted core. The benches of Bistune-D are configured in `signoff/bistune_diff.toml` and
simulate the schematic on `benches/board_diff.spice`.

## Bistune

| bench | kind | prints |
|---|---|---|
| `rf` | command (`benches/rf.py`): S-parameter sweep of all 16 codes, the picker, then AC and .noise at the picked code | code, s11_band_max_db, s11_mid_band_max_db, gain_db, nf_db, nf_code0_db |
| `stab` | deck `benches/stab.sp` (typed out by `benches/decks.py`), then `benches/stab_post.py` | mu_min over 0.1 to 10 GHz and all codes, with the code and frequency of the minimum |
| `trim` | deck `benches/trim.sp` (typed out by `benches/decks.py`), then `benches/trim_post.py` | step_min_mhz, step_max_mhz, the S11 minimum of each code |
| `func` | deck `benches/func.sp`, then `benches/func_post.py`: power-up from 0 V, 3 us of settling, a -40 dBm tone | gain_db, idd_ma |
| `iip3` | command (`benches/iip3.py`): trim search, power-up from 0 V, two tones at -30 and -25 dBm after 2 us, IM3 slope checked | iip3_dbm |
| `zin` | deck `benches/zin.sp`: impedance at the pad at 2.44 GHz, code 8 | pad_real_ohm, pad_imag_ohm |
| `idd` | deck `benches/idd.sp` (in `signoff/bistune_core.toml`): operating point of the core on the package, code 8 | idd_ma |
| `idd_diff` | deck `benches/idd_diff.sp` (in `signoff/bistune_diff_core.toml`): operating point of Bistune-D's core on its package, code 7, the detector off | idd_ma |

The `zin` bench carries no row, so `signoff run` skips it. `make characterise` runs it.

NF is taken from .noise with the source resistor at 290 K and the circuit at the corner's temperature. Gain
is |v(OUT)| over half the source EMF with only the mixer load at OUT. S-parameters put port 2 (50 ohm) at
OUT with the mixer load in place.

The NF figures of earlier records (2.61 dB at tt and 3.35 dB at ss_hot for commit 12e9acd) were taken with
the source resistor at 317 K instead of 290 K, which ngspice gives a resistor written with `temp=16.85`. The
benches now set it with `dtemp` and check it (`doc/failures.md`, "Noise figure and input network"). The
redesign that followed took the cascode gate stopper out (it made a tenth of the output noise), brought Ct
at code 8 to 306 fF with 12.6 fF units and a 60-finger M1, and added a second ground bond wire.

## Bistune-D

The S-parameter benches place four 50 ohm ports: 1 at lgp, 2 at lgn, 3 at OUTP and 4 at OUTN, the last two
behind 1 uF DC blocks with the mixer loads in place. `model/diff.py` reads each sweep (every s_i_j, written
by `wrdata`, since ngspice's `wrs2p` writes two ports only), converts it to mixed mode with scikit-rf's
`se2gmm` and returns the differential (100 ohm) and common-mode (25 ohm) 2-ports. The production picker of
`model/trim.py` then works on Sdd11 unchanged.

| bench | kind | prints |
|---|---|---|
| `rf_diff` | command (`benches/rf_diff.py`): 4-port sweep of all 16 codes over 2.30 to 2.60 GHz, the pick on Sdd11, then AC and .noise at the picked code | code, sdd11_band_max_db, sdd11_mid_band_max_db (code 8), gain_db, nf_db |
| `stab_diff` | command (`benches/stab_diff.py`): the 4-port over 0.1 to 10 GHz at every code | mu_dd_min and mu_cc_min over 0.1 to 10 GHz and all codes, each with its code and frequency |
| `trim_diff` | command (`benches/trim_diff.py`): the Sdd11 minimum of every code, found coarsely and then on a 0.5 MHz grid | step_min_mhz, step_max_mhz of the Sdd11 minimum, the code-8 minimum |
| `func_diff` | deck `benches/func_diff.sp`, then `benches/func_post.py`: power-up from 0 V, 3 us of settling, a -40 dBm differential tone at code 8 | gain_db, idd_ma |
| `iip3_diff` | command (`benches/iip3_diff.py`): the pick on Sdd11, power-up from 0 V, two differential tones at -30 and -25 dBm after 2 us | iip3_dbm, with the IM3 and fundamental slopes |
| `decide` | command (`benches/decide.py`): the pick on Sdd11, then one transient with the resonance detector on: the discarded start cycle, a decision at p - 2, one at p + 2 | code_sweep, decisions_right (0, 1 or 2), margin_low_mv and margin_high_mv (the comparator's input at each strobe, positive when right), idd_search_ma (the detector's own current), cpu_s, wall_s |
| `search` | command (`benches/search.py`): the pick on Sdd11, then one transient from power-up with MODE high, `trim_search` in d_cosim finding the code, then a -40 dBm differential tone | code_search, code_sweep, code_error, cycles (CLK rising edges from RST_N's release to DONE), sdd11_search_db (from the same sweep), gain_db and idd_ma with the tone on, input_bitN_mv and dec_bitN (the comparator's input and DEC at each bit's strobe), tpin, cpu_s, wall_s |
| `lo_idle` | command (`benches/lo_idle.py`): from the operating point at code 7 with EN low, the radio's four LO phases start at 1 ns from LOIN and LOQN high and run for 12 periods | idd_rise_ua (supply plus reference current, averaged over LO periods 5 to 12, less its average before the LO starts), lo_rfinp_dbm, lo_rfinn_dbm, lo_outp_dbm, lo_outn_dbm (the 2.44 GHz component at each node over the same periods, as power into 50 ohm), cpu_s |
| `comparator` | deck `benches/comparator.sp`: `detector_comparator` alone, GA and GB behind 13 kohm from 0.8 V, twelve single decisions bisecting the GA-GB step between hold and strobe over +-32 mV, then two decisions back to back at the threshold less 2 mV and more 1 mV | offset_mv, idd_on_ua (over a decision), idd_off_na, dec_delay_ns (FIRE to DEC at 1 mV of overdrive), decisions_right (0, 1 or 2), cpu_s |
| `logic` | command (`benches/logic.py`, no corners): `trim_search` and its self-checking testbench `benches/logic/trim_search_tb.sv` in Icarus Verilog | failures, x_outputs, cycles |

The command benches of both variants simulate the dut through `rfbench.deck`, which includes the netlist
that signoff hands them with 1 Tohm from each of its nets to VSS where that netlist is extracted
(`rfbench.tied_netlist`): Magic leaves nets over the bent poly resistors that reach no device (53 in
`bistune_diff`), and without the ties some operating points of `bistune_diff` at ss_cold failed
(`doc/failures.md`, "Bistune-D drawn"). Nodes inside the dut are named through `rfbench.inside`, since the
extracted netlist is flat. The deck benches take the netlist as it is.

The balanced source is one EMF split by two noiseless controlled sources into antiphase halves, each behind
50 ohm, so that .noise refers the noise to the one differential EMF. Gain is |v(OUTP) - v(OUTN)| over half
that EMF. NF is taken from .noise between OUTP and OUTN with both source resistors at 290 K (set by `dtemp`
from the corner's temperature) and the circuit at the corner's temperature, and the bench refuses the figure
unless each half's own output noise shows 290 K. The power of a tone is that of both halves together, so
each half sees half of it.

In `comparator` each decision is a hold cycle with EQB low and a compare cycle with EQB high, from CLK at 32 MHz and 45 % duty
with 100 ps edges, and FIRE rises at CLK's falling edge in the compare cycle. The first hold lasts three cycles after ENB
falls, as after the search's wait, and the step comes 1 ns after the hold ends. DEC is read 3 ns after FIRE rises, so
a slow decision counts as a wrong one. The offset is the GA-GB change between the end of the hold and the strobe at
the threshold, which is about the source's step (GA settles within 2 ns).

Every bench but `decide` and `search` holds the detector off with the static pins of `benches/pins_diff.spice` (the trim
code from `.param code`, the radio's LO and the search logic's outputs low). `lo_idle` takes those pins
without their LO resistors and drives the LO pins as `decide` does, so that the detector is off while the
radio's LO runs, as it is after DONE. Its supply current rings with the bond wire for about a nanosecond
after the LO starts, so the first four LO periods are left out of its average (over 30 periods at tt the
periods 11 to 30 average 151.9 uA against the bench's 151.6 uA). In `decide` the radio's four LO
phases are 2.44 GHz square waves at CMOS levels with 30 ps edges behind 50 ohm, LO Q a quarter period after
LO I (`--quadrature DEG` adds DEG degrees), and CLK is 32 MHz at 45 % duty with 100 ps edges behind 50 ohm.
The logic that will drive the detector is stood in for by flip-flop outputs that switch 150 ps after CLK
rises, each through a kit buffer (`sg13g2_buf_2`), and STROBE comes from a kit `sg13g2_nor2_1` of CLK and a
flip-flop output, so it rises at CLK's falling edge. The trim pins follow the same buffers and the die's
1 kohm. The transient uses klu, which makes it about twice as fast; a transient that stalls at its first
step is run again without klu and then with 4 ps steps.

`search` replaces the stand-ins by the logic itself. `benches/trim_search_cosim.sv` wraps `trim_search` in
one input vector (CLK, RST_N, MODE, TPIN3..0, DEC) and one output vector (T3..T0, DONE, EN, CHOP, EQB,
STROBE); iverilog compiles it in the run's folder and d_cosim runs it with a delay of 150 ps. Every input
reaches its adc_bridge (threshold VDD/2, 10 ps) through a kit `sg13g2_buf_1`, and every output leaves its
dac_bridge (50 ps edges) through a kit `sg13g2_buf_2`, the trim pins then through the die's 1 kohm. The
supply and the reference current ramp from 0 V over 100 ns; RST_N, from a 50 ohm source, is released in the
low phase before the 16th CLK edge, MODE is strapped high and TPIN to 0000 or 1111 (through 1 kohm), the
opposite end from the corner's production pick, so that a code passed through from the pins would fail the
row. The radio's LO starts 5 ns before EN rises, the -40 dBm tone 2 ns after the CLK edge that sets DONE,
and the gain is read 10 ns later over 50 periods (at tt the gain moved by less than 0.001 dB between 5 and
30 ns of settling and 25 to 100 periods, in the waveform of the search deck of commit 2be03ce's tree,
schematic, run by hand). The bench refuses a run whose EN rose before the LO started,
whose DONE rose after the tone started, or whose EN is still high at the end.

ngspice holds one largest time step for a whole run, and the detector's decisions need 10 ps while the LO
runs (`doc/failures.md`, "Start-up search"), which through the 2.5 us of power-up and wait did not end in
60 minutes of CPU. `benches/ngshared.py` runs the deck in ngspice's shared library with a largest step of
200 ps and, through its synchronisation callback, holds every step to 10 ps from the LO's start. The deck
also sets `.option xtrtol=7`: ngspice lowers the truncation tolerance to 1 once XSPICE devices are in,
which cost 1.5 times the CPU and moved the decisions by at most 3.5 mV (tt, schematic, `doc/failures.md`).

`logic` runs `trim_search` against the testbench's model of the detector, whose DEC follows a balance k
(0 to 16) and a static offset, and compares the outputs with the expected sequence around every CLK edge,
over 144 searches: every balance without offset and with each of four offsets, every balance at 45 and at
55 % duty, searches cut by a reset at cycles 1, 2, 30, 66, 68, 73 and 78 and by MODE falling at cycles 1, 40,
70 and 74, searches started by MODE rising, and MODE low with TPIN changing. From RST_N held low before
the first CLK edge, any X or Z on an output counts in `x_outputs`.

### Run times

The CI run of commit 15cd7e2 (`.ci/run` on a clean clone, 2026-12-25) took 49 minutes 56 seconds, over the
plan's 30 (`signoff/pending`, `ci_time`); its `bistune_diff` spec group took 2974 s of wall time on 8 cores,
beside the drawn core's two configurations on 2, and its four `search` runs 1547 to 1612 s of CPU each. The
CI run of commit f225096, before the search, took 28 minutes 57 seconds. The README lists each bench's CPU
time for one run at tt (`signoff sim CONFIG BENCH --corner tt --samples 0` under `/usr/bin/time`, on the clean
clone of f225096, and for `search` and `logic` on commit d9a7360) and the runs that CI makes of it. The four
`search` runs and the nine `decide` runs (649 to 804 s of CPU each in the CI run of 15cd7e2, 479 to 592 s in
that of f225096) are the largest share, so their rows come first in `signoff/bistune_diff.toml`, the
search's first: in the CI run of commit e3b6988 signoff started the runs in the order of the rows. In `make
decide-record` at ccad9a4 (42 runs, up to six at once) a `decide` run took 384 to 698 s of CPU, sweep
included; in `make whole-search` at d9a7360 (nine runs, six at once) a `search` run took 1279 to 1387 s.

`make characterise` runs `rf_diff`, `stab_diff`, `trim_diff`, `decide`, `search`, `lo_idle` and `logic` at tt.

Outside CI, `make whole-search` runs `search` (the bench of `study/decide.toml`) in 5 fixed-seed samples at
tt and once at each of the four crossings, and `study/whole_search_record.py` types the runs, failed ones
included, into `doc/search_method.md`, "Whole searches"; a run costs about 22 minutes of CPU.
`make decide-record` runs `decide` over 30 samples at tt and 10 at ss_hot, at the locked corners and the
crossings, and with the LO's quadrature error or CLK at 55 % duty (`doc/search_method.md`, "Decisions of the
resonance detector"), and `make lo-timing` runs
`lo_timing` (`study/lo_timing.py`) at the eight corners, its known answer `lo_timing_known` at tt, and 30
samples at tt with the kit's mismatch in full and with its size-independent length and width draws at zero;
`study/lo_timing_budget.py` then checks the spread over the corners (0.6 ps), the known answer (1.00 ps within
0.05) and the samples' sigma (0.3 ps). The bench takes the detector alone, its sources held at 0 V and its
sense gates at the bias of a replica finger at 100 uA, and compares the fundamental of the injection's
current i(SP) - i(SN) with that of the quad's commutation of a dc current forced into its sources, in both
chop states; about 15 s of CPU a run.
`make spread-record` runs one decision at p = 7 (`decide_p`, `benches/decide.py --code 7`) nominal, with the
lo paths steady over 30 samples at tt (`steady_lo`), and as drawn and with each part of the detector steady
over 10 samples (the `steady_*` benches, `--steady`), and `study/spread_record.py` types them into
`doc/search_method.md`, "The first form's spread by part".

## Crossings

The crossings of Bistune (slow and cold with bcs passives, fast and hot at 1.14 V, ss with wcs passives, ff
with bcs passives, and `rf` at tt over 10 fixed-seed mismatch samples) run outside CI with `make crossings`
(extracted) and `make crossings SCHEMATIC=1`. `doc/crossings.md` holds both records of commit e5d2e29 (the
schematic run followed the extracted one in the same tree, hence its "-dirty"). On the extracted core every
row holds at every crossing, the stretch rows too. The picked codes are 5 to 10, S11 in band is at most
-14.9 dB (x_ss_hot_wcs), NF at most 1.86 dB, and the mismatch samples all pick 7. On the schematic, with Lg
chosen for the extracted core, the codes run from 9 to 15, because the schematic lacks the gate capacitance
that extraction adds (review finding R4). Every row still holds there.

## Model and planted faults

`model/lna.py` is the model of the match and the noise figure (its equations in its docstring), fed per
corner and code by block simulations of the extracted core in the `model` bench (`benches/model_nf.py`).
k is fitted once at tt and kept. Two planted circuit faults in `signoff/bistune.toml`
(`tests/faults/cascode_bias_resistor_as_rhigh.patch`, `tests/faults/output_resistor_as_rhigh.patch`) are
slips carried into both schematic and layout, caught by the gain and the stability rows. The planted layout
fault is described in `doc/layout.md`.

## Datasheet, Touchstone files and noise table

`doc/datasheet.md` is the datasheet. `make datasheet` reruns its curves (outside CI) and `make touchstone`
writes the extracted core's .s2p per corner and code under `build/touchstone/`. `make noise-table` (outside
CI) runs the `noise` bench at tt and ss_hot and types out `doc/noise_contributors.md`, the output noise at
2.44 GHz by group of devices on the extracted core.
