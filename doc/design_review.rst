Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it (R1 to R9). R10 to R12 came from a second review once the circuit met its rows on
the schematic, R13 to R16 with the drawn core, and R17 to R22 from the review of the signed-off core. R28
was found on this core's redesign. The table keeps each finding, its severity, the fix, and the test or run
that shows it closed.

Unless a figure says otherwise it is from the extracted core, from ``.ci/run`` on a clean clone of commit
e5d2e29 on 2026-12-24 (``signoff run signoff/bistune.toml`` and ``signoff/bistune_core.toml``), and names the
bench that printed it. A figure from another run names that run. Device values in the fix column (Rb, the
hold and switch figures) come from the blocks' own decks, run while the blocks were designed and not kept
in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 16 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure now
   * - R1
     - The gate capacitance to ground (M1's Cgd seen through the cascode, pads, Cdc) divides the real part
       of Zin; Ls from Rs Ct/gm alone leaves the source near 18 ohm and S11 near -7.5 dB
     - high
     - Ls and Lg set from the simulated S11 with M2, pads, Cdc and the bank in place, re-chosen on the
       extracted core with the package (Ls 1.4 nH, Lg 10.8 nH)
     - ``rf.s11_band_max_db``
     - S11 in band at most -15.7 dB (ss_cold, code 5), -19.7 dB at tt (``rf``)
   * - R2
     - A trim unit sized on Ct alone gives 10 to 14 MHz steps once the whole gate capacitance is in
     - high
     - unit of 12.6 fF (2.85 um cmim, switch 4.8 um) with Ct near 306 fF at code 8; 25 fF units had
       given 16 to 19 MHz at Ct 505 fF, 12.6 fF units with an 80-finger M1 about 9.7 MHz
       (``doc/failures.md``)
     - ``trim.step_min_mhz``, ``trim.step_max_mhz``, 10 mismatch samples
     - steps 12.4 to 16.1 MHz at tt over 10 samples (``trim``)
   * - R3
     - Resistors shunting the gate (Rb, off-unit holds) add noise, worst at code 0 and ss_hot
     - medium
     - Rb 62 kohm rppd; off units held by a 0.15/4.5 um PMOS (at least 215 kohm) behind a 110 kohm gate
       resistor
     - ``rf.nf_db`` at every corner; ``rf`` also prints ``nf_code0_db``; ``doc/noise_contributors.md``
     - NF 1.98 dB at ss_hot (code 8), code-0 NF 1.68 dB at ss_hot (``rf``)
   * - R4
     - RF transistors extract with up to 20 % more Cgs; the tt resonance would fall by about 190 MHz
     - high
     - M1 and M2 written one finger an instance, as the rfnmos layout extracts; Lg chosen on the
       extracted core so that tt picks code 7 or 8
     - ``rf.code`` and ``rf.s11_mid_band_max_db``
     - code 7 picked at tt (code 8 within 0.1 dB), S11 at code 8 untrimmed -19.6 dB in band (``rf``)
   * - R5
     - Passive corners that follow the process cancel the Cgs and MIM moves, so the trim is never exercised
     - medium
     - locked corners set against the match (ss_hot with bcs passives, ff_cold and ss_cold with wcs)
     - picked code at each corner in ``rf``
     - codes 7 (tt), 8 (ss_hot), 6 (ff_cold), 5 (ss_cold) (``rf``)
   * - R6
     - A model NF without temperature is about 0.3 dB off at ss_hot and ff_cold
     - medium
     - every noise term scaled by T/T0, k fitted once at tt, per-code gate shunt
     - ``model.nf_error_db`` at every corner
     - model against extracted .noise, k = 1.5762 fitted at tt: 0 (tt), 0.080 (ss_hot), 0.018 (ff_cold),
       0.016 dB (ss_cold) (``model``)
   * - R7
     - Under kind models the rows simulate the schematic unless the cell has a layout; DRC and LVS run
       only under kind analog
     - high
     - ``layout`` key for bistune in ``signoff/bistune.toml``; ``signoff/bistune_core.toml`` (kind analog)
       on the same cell and GDS
     - signoff's report: rows simulated on the configured (extracted) netlists; drc and lvs items pass
     - every row of ``signoff/bistune.toml`` ran on the extracted core (values.csv notes "configured");
       ``bistune_core``: DRC no violation, LVS match, ``SIGNOFF PASS``
   * - R8
     - The switch resistance at the highest code a corner picks costs noise
     - medium
     - switch Q kept when the unit shrank (4.8 um for 12.6 fF); R_sw/Rs budgeted at the highest picked code
     - ``rf.nf_db`` at ss_hot and ff_cold
     - the highest code picked at a locked corner is 8 (ss_hot, NF 1.98 dB against 1.68 dB at code 0);
       ff_cold NF 1.14 dB at code 6 (``rf``)
   * - R9
     - The load's noise was folded into another budget line; at 16 dB gain it takes 0.05 to 0.075
     - low
     - Rq kept; gain 17.0 dB at tt; Rq is the largest contributor after the source and Lg
       (``doc/noise_contributors.md``)
     - ``rf.nf_db`` and ``iip3.iip3_dbm`` at tt
     - NF 1.50 dB, gain 17.0 dB (``rf``), IIP3 -3.9 dBm (``iip3``)
   * - R10
     - One 1 nH bond wire on VSS: the VCAS decaps return through it, M2's gate sees it, mu 0.21 near 6.3 GHz
     - high
     - package on every bench (``benches/board.spice``); the damped supply decap of R13 and a second
       ground wire; the 330 ohm stopper of the first fix was taken out (R22)
     - ``stab.mu_min`` with ``stab.mu_min_ghz`` and ``stab.mu_min_code``, every corner and code
     - mu_min 1.647 at 0.53 GHz (tt), 1.640 at 0.53 GHz (ss_hot), 1.677 at 0.56 GHz (ff_cold), 1.669 at
       0.56 GHz (ss_cold), code 0 at each (``stab``)
   * - R11
     - Extraction adds Cgs and the picked codes would leave the trim range
     - medium
     - Lg re-chosen on the extracted core (10.8 nH, Ls 1.4 nH, in the board table of ``doc/integration.md``)
     - ``rf.code`` at the locked corners, the crossings and 10 mismatch samples
     - codes 5 to 8 at the locked corners (``rf``); the crossings and the samples in
       ``doc/crossings.md``
   * - R12
     - The schematic's mu minimum lay at the sweep's lower edge (0.1 GHz, code 15), unseen
     - low
     - ``stab`` prints the frequency and the code of the minimum
     - ``stab.mu_min_ghz``
     - the minimum lies at 0.53 to 0.56 GHz at code 0, inside the 0.1 to 10 GHz sweep (``stab``)
   * - R13
     - With one wire each on VDD and VSS the output current that returns to the die's ground crosses the
       ground wire: the source fell to 15 to 21 ohm on the schematic and 28 ohm on the extracted core, and
       every corner picked code 15
     - high
     - a damped supply decap on the die (8 cmim of 58 um, 40 pF, with a 48 x 1 um rppd of about 7 ohm) so
       that the current returns through both wires; a second ground wire (R18)
     - ``rf.s11_band_max_db`` and ``rf.code``; ``stab.mu_min`` for the decap's resonance with the wires
     - S11 at most -15.7 dB with codes 5 to 8; mu 1.64 to 1.68 at 0.53 to 0.56 GHz (``rf``, ``stab``)
   * - R14
     - Layout: a trim unit's switch source on the wrong track would still simulate
     - low
     - LVS of the drawn core against the schematic
     - ``faults`` in ``signoff/bistune_core.toml``: ``tests/faults/trim_source_via_on_vss_track.patch``
     - the planted copy fails LVS, ``faults`` passes (``bistune_core``)
   * - R15
     - A circuit slip carried into both schematic and layout passes LVS: R1 of the VCAS branch drawn as
       rhigh (about 7 kohm)
     - medium
     - the rows on the extracted core
     - ``faults`` in ``signoff/bistune.toml``: ``tests/faults/cascode_bias_resistor_as_rhigh.patch``,
       ``fails = "spec:gain"``
     - caught (``faults``); in a ``signoff sim`` run of the planted copy at ss_hot: gain 10.8 dB, NF 3.62 dB,
       S11 -6.9 dB (``rf``); the model's gm at tt falls from 39.9 to 16.5 mS (``model``)
   * - R16
     - The same for Rq drawn as rhigh (about 340 ohm)
     - medium
     - the plan's 20 dB gain ceiling as the project's row ``gain_ceiling``: with the stopper gone mu stays
       at 1.06 or more with the slip, so ``stability`` no longer catches it (``doc/failures.md``)
     - ``faults`` in ``signoff/bistune.toml``: ``tests/faults/output_resistor_as_rhigh.patch``,
       ``fails = "spec:gain_ceiling"``
     - caught (``faults``); in a ``signoff sim`` run of the planted copy at tt: gain 26.4 dB (``rf``), mu_min
       1.06 at ff_cold (``stab``)
   * - R17
     - The NF margin was 0.15 dB at ss_hot and Ct at the picked code 505 fF against the procedure's 326 fF,
       because 25 fF units put about 200 fF of bank beside Cgs
     - high
     - M1 of 60 fingers (6 mA), 12.6 fF units, Ls 1.4 nH and Lg 10.8 nH: Ct 306 fF at code 8; the
       stopper, which made a tenth of the output noise, taken out (R22); the source at 290 K (R28)
     - ``rf.nf_db`` at every corner and crossing; ``model.ct_ff``
     - NF 1.50 dB at tt (stretch row met), 1.98 dB at ss_hot (``rf``); Ct 294 fF at the picked code 7 at
       tt, the on units 0.29 of it (``model``, ``doc/failures.md``)
   * - R18
     - The S11 margin was 1.2 dB (ss_cold) and the notch 12 to 18 dB deep, the real part of the input at 27
       to 37 ohm
     - medium
     - a second VSS pad and bond wire beside the first (coupling 0.3), on the board and in the integration
       table; the stopper taken out
     - ``rf.s11_band_max_db`` at every corner and crossing
     - at most -15.7 dB at the locked corners (``rf``); the crossings in ``doc/crossings.md``
   * - R19
     - The specification keeps the review table in doc/design_review.rst; the project had
       docs/design-review.md
     - low
     - the documentation folder is ``doc/``, this table ``doc/design_review.rst``
     - this file
     - rows R1 to R22, R28 and R29 to R33
   * - R20
     - Nothing showed where the noise comes from; the model read a gate shunt of 144 uS at tt where Rb alone
       is 16 uS
     - medium
     - ``make noise-table``: the output noise by group of devices from .noise on the extracted core at tt
       and ss_hot, in ``doc/noise_contributors.md`` beside the model's terms in the datasheet
     - the ``noise`` bench (``datasheet/bistune.toml``)
     - ``make noise-table`` of commit 6648869: beyond Rb (16.1 uS) the off units' holds make the largest
       gate shunt (28.1 uS at tt), and Rb, holds and rhigh together make the noise of 48 uS against the
       model's G_sh of 41.7 uS; on the core of 12e9acd (the same target at commit 186d236) they made
       50 uS against 144 uS, the
       rest of which made no thermal noise at the gate
   * - R21
     - The model's S11 sits the die on an ideal ground and picks codes above the sweep
     - low
     - not fixed: the package in the block simulations broke the two-port (``doc/failures.md``, "Model"); the
       code is always the sweep's, and only the model's NF has a row
     - ``model.code_model`` against ``rf.code``
     - open: the model picks 10, 10, 9 and 7 where the sweep picks 7, 8, 6 and 5 (``model``)
   * - R22
     - The cascode gate stopper lowered mu once the damped supply decap held stability
     - low
     - taken out at every corner: no corner needs it, and it made a tenth of the output noise
     - ``stab.mu_min`` at every corner with and without it
     - without: 1.65, 1.64, 1.68 and 1.67 (``stab``); with it, in a what-if copy: 1.52 to 1.53, and NF at
       tt 1.96 against 1.50 dB (``doc/failures.md``)
   * - R28
     - ngspice 45 reads a resistor's ``temp=`` as an offset from 27 C: the source resistor meant to sit at
       290 K made its noise at 317 K, so every NF read 0.093 too high in F (about 0.2 dB at tt)
     - medium
     - the source resistor takes ``dtemp`` from the corner (``rfbench.noise_source``), and the rf bench
       refuses a figure whose source was not at 290 K within 0.5 K (``rf.check_source_at_t0``)
     - ``tests/test_rf.py``; every ``rf`` run
     - every ``rf`` run of e5d2e29 passed the check; a one-resistor deck read 317.0 K with ``temp=16.85``
       and 290.0 K with ``dtemp`` (``doc/failures.md``)

Differential variant: the study of the search method
----------------------------------------------------

The findings below come from the study of the start-up search's detector on the differential schematic
(``make search-study``, recorded in ``doc/search_method.md``) and change the plan of the variant. The
study ran on the first-cut board and banks (Lg 10.8 nH, Ls 1.4 nH, the 12.6 fF units); the variant now has
Lg 12.45 nH, Ls 1.07 nH and 7.6 fF units, so its figures must be taken again on that core before the
detector is built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 16 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure now
   * - R29
     - An oscillation forced by a negative resistance in series with the loop cannot start: M1 with the
       source connected leaves the loop +27 to +65 ohm at its reactance zero at every corner
     - high
     - the oscillation method is dropped; the LO detector (injection across the source bond wire,
       demodulation by the same LO) is chosen
     - ``doc/search_method.md``, "Oscillation detector" and "Chosen method"
     - no code chosen by the oscillator at any corner; the LO detector within 2 codes of the sweep at all
       eight corners, Sdd11 at its code -15.7 dB or better
   * - R30
     - The loop's phase at the matched code is 98 to 100 degrees, not 90: an unturned mixer balanced at code
       5 at tt against the sweep's 11
     - high
     - a 12 degree rc lag in the mixer's drive
     - ``doc/search_method.md``, "LO detector"
     - balance between codes 11 and 12 at tt
   * - R31
     - The balance drifts over the corners, from 1.5 codes below to 2.9 codes above the sweep's code, the
       fast corners highest; the lag is an rc product and moves with the res and cap corners
     - medium
     - open: a lag set by a ratio, or a target phase trimmed at tt, before mismatch is added
     - ``doc/search_method.md``, "LO detector: chosen codes"
     - open: chosen codes +2 at ff_cold and x_ff_hot_lv
   * - R32
     - One code is about 2 degrees of loop phase, 0.04 to 0.12 mV at the mixer's output, and the latch decides
       inputs within 0.05 mV of zero either way; mismatch was not simulated
     - high
     - open: a chopped decision (LOP and LON swapped for half the window) and more gain ahead of the latch
     - the search bench with mismatch samples, once built
     - open
   * - R33
     - Transients of the core started from its operating point stop at their first step ('timestep too
       small') at some corners: 14 of the study's 48 decisions on their first attempt
     - medium
     - the whole-circuit search bench starts the LO 100 ps after the operating point and carries
       rshunt=1e10
     - ``doc/search_method.md``, "Time"
     - every decision of the study ran; 17.8 ns of RF time a decision, 4.4 to 6.0 min of CPU a whole search a
       corner

Differential variant: the resonance detector
--------------------------------------------

R34 to R45 came from the review of the redesigned core and the search study. The detector that answered them
first, the first form (``spice/resonance_detector.spice`` at commit dc762fc), chops the injection and compares the settled outputs of the two halves
of a decision by correlated double sampling. Its figures are from the schematic, from ``decide`` runs with
``signoff sim signoff/bistune_diff.toml decide`` on a work tree whose netlists and bench equal those of
commit dc762fc (the locked corners), from earlier trees where named, from ``make decide-record`` at commit
ccad9a4, whose netlists and bench equal dc762fc's (``doc/search_method.md``, "Decisions of the resonance
detector"), and from ``make lo-timing`` at commit f7500e2 (the detector alone). The balance is where the comparator's
input crosses zero, interpolated between p - 2 and p + 2, in codes against the production pick p.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 16 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure now
   * - R34
     - The studied detector decides at random once mismatch is in: four samples read +34.9 to -13.2 mV
       against 0.04 to 0.12 mV a code
     - high
     - the injection's polarity alternates between the two halves of a decision and the comparator sees
       the difference of the settled outputs (correlated double sampling), so every offset behind the
       sense devices cancels; 80 fF of injection, a hard-switched quad and two gain stages raise a code to
       13 to 48 mV at the comparator
     - ``decide.decisions_right``, rows ``search_decisions`` and ``search_decisions_mismatch``
     - the four locked corners and the four crossings decide both codes right; in mismatch the zero spreads
       by 1.40 codes (sigma, 30 samples at tt), 21 of 30 samples decide both codes right, and the mismatch
       row is unmet (``signoff/pending``). The timing of the two lo paths spreads by 1.71 ps (about 1.0
       code), mostly from the kit's per-device length and width draws, which do not shrink with width
       (``make lo-timing``, ``doc/failures.md``)
   * - R35
     - The study's figures are of the first-cut loop
     - medium
     - the balance and the signal a code retaken on the present core at eight corners
     - ``make search-loop``, ``doc/search_method.md``, "The present loop"
     - loop lag 94.8 to 96.2 degrees at p; the studied detector balanced 1.1 to 5.0 codes above p
       (commit ca3b1ba)
   * - R36
     - The phase reference is an rc product, so the balance follows the res and cap corners
     - high
     - no rc sets a phase: the test signal is turned by the ratio of 7.2 fF from inverted LO Q to 80 fF
       from LO I, and the quad's drive sees about the injection's load, so the two LO paths are equally
       fast at every corner
     - ``decide`` at the four locked corners and the four crossings
     - balance +0.2 (ss_hot), +0.8 (tt), +1.3 (ff_cold, from saturated margins) and +1.3 codes (ss_cold),
       and +0.30 to +1.56 codes at the crossings; the aim of one code is missed at ff_cold, ss_cold,
       x_ss_cold_bcs (+1.07) and x_ff_hot_lv (+1.56), where both decisions are still right
   * - R37
     - Extraction will move the variant's codes down
     - high
     - the variant is drawn and every bench simulates its extracted netlist; extracted, Lg 12.45 and Ls
       1.07 nH put every locked corner on code 0, so Lg is 11.55 and Ls 1.35 nH; the project's row
       ``picked_code`` holds the pick within codes 2 to 13
     - ``rf_diff.code``, extracted
     - closed: picks 8 (tt), 9 (ss_hot), 6 (ff_cold) and 5 (ss_cold) in the CI run of 7eb3d00, extracted;
       in the ten ``trim_diff`` samples at tt code 8's Sdd11 minimum lies at 2430.7 to 2434.4 MHz, within
       2 MHz of the nominal core's, with steps of 11.7 to 14.5 MHz, so that a sample's pick stays within a code of tt's
   * - R38
     - The README's results come after its integration and layout sections, and it repeats the datasheet
     - low
     - the README opens with the IP, both block diagrams and one table of results; integration, layout,
       benches and the variant moved to ``doc/``
     - the README
     - closed
   * - R39
     - ``temp=16.85`` does not put a resistor at 290 K in ngspice 45
     - medium
     - the benches hold the sources at 290 K by ``dtemp`` (R28)
     - every ``rf`` and ``rf_diff`` run checks its source's own noise
     - closed
   * - R40
     - A whole search for every mismatch sample does not fit CI
     - medium
     - ``decide`` takes only the decisions at p - 2 and p + 2, in one transient a sample
     - CI time on a clean clone
     - 384 to 698 s of CPU a ``decide`` run, sweep included (``make decide-record`` at ccad9a4, 42 runs);
       479 to 592 s in the CI run of commit f225096
   * - R41
     - An offset that enters after the output swap is never chopped
     - high
     - the sampling point is the comparator's input: every dc path (loads, gain stages, their tails) lies
       ahead of the cds capacitors, and only those capacitors, the hold switches and the comparator follow
     - ``decide`` margins
     - one code is 28.9 mV at the comparator (mean of 30 samples at tt, sigma 3.0 mV); the comparator's
       own offset is larger than its 16/0.5 um input pair's 2 mV (sigma of the pair's threshold draws): sample
       8 decided wrong with +18.2 mV at its input, and sample 19 one of its two decisions with +28.8 and
       +49.7 mV; its 2/0.13 um latch pair is the likely source, not separated by a run
   * - R42
     - LO quadrature error adds straight onto the phase reference
     - high
     - LO Q enters only through the 7.2 fF share (about a twelfth of the test signal), so its quadrature
       error turns the balance by less than a tenth of itself
     - ``decide_plus2`` and ``decide_minus2`` at the locked corners (``make decide-record``)
     - at +2 and -2 degrees every locked corner decides both codes right, and the balance moves by at most
       0.09 code (+0.11 to +1.37 codes against p)
   * - R43
     - Chop halves timed by both CLK edges depend on CLK's duty cycle
     - medium
     - no integration: each half ends on settled outputs, half A a whole cycle from a rising edge and half
       B from a rising edge to the strobe at the falling edge (14 ns at 45 % duty, about three time
       constants of the second gain stage); the offsets are the same in both halves whatever their length,
       so the duty cycle only trims the signal that has settled by the strobe
     - ``decide`` with CLK at 45 % duty; ``search`` at 45 % duty with the logic's own CHOP, EQB and STROBE
     - the locked corners decide right at 45 % duty; the whole search at 45 % duty
       lands 0 or +1 code from the pick at the four locked corners (``search``, CI run of 15cd7e2)
   * - R44
     - The first decision after the LO starts carries a start transient, and a code change kicks the gates
     - medium
     - EN and the LO come on one cycle ahead of the first decision and that cycle is discarded; the code
       changes at the start of half A, while the comparator's inputs are held
     - ``decide``: p - 2 after the start cycle, p + 2 after a code change in the same transient; ``search``,
       whose every decision after the first follows a code change
     - both decisions right at the four locked corners; in the whole search the
       comparator read -6.7, +122.3, +54.7 and +23.1 mV at codes 8, 4, 6 and 7 at tt, each decision after a
       code change, and landed on the pick (``search`` on commit d9a7360)
   * - R45
     - CI time does not close once the core is extracted
     - medium
     - the two configurations of the drawn core run one after the other, beside ``bistune_diff``; ``decide``
       runs at four corners and five samples, and its rows come first; klu for its transient; each
       bench's CPU time in the README
     - CI time on a clean clone
     - 28 min 57 s, the CI run of commit f225096 on a clean clone with an empty HOME; ``decide`` 490 s of
       CPU a run at tt; 49 min 56 s with the whole search added (R51)

Differential variant: the search logic and the whole search
-----------------------------------------------------------

R23 to R27 came from the review of the variant's first plan, before the search method was studied; R51 from
the review of the detector's first form. They are closed or carried by the logic (``rtl/trim_search.sv``),
its bench ``logic`` and the whole-circuit bench ``search``. Figures are
from the schematic, from the CI run of commit 15cd7e2 on a clean clone (2026-12-25) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 16 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure now
   * - R23
     - A cross-coupled pair through a small coupling MIM cannot start the loop
     - high
     - the method was chosen by a study; the oscillation was dropped for the LO detector (R29)
     - ``doc/search_method.md``, "Oscillation detector" and "Chosen method"
     - closed: no oscillation is used
   * - R24
     - An oscillation across the gates sits where the gate susceptance is zero, not at the loop's series
       resonance, 2 to 4 codes away at ss_hot and ff_cold
     - high
     - only a series measurement: the LO injected in series with each half's loop; Sdd11 at the searched
       code at most -13 dB, a row of its own
     - ``search.sdd11_search_db`` at the four locked corners (row ``search_sdd11``); ``make whole-search``
     - Sdd11 at the code found -19.6 dB (ff_cold) to -22.7 dB (ss_hot); at the crossings -20.5 dB or
       better, and -15.8 dB in the worst of five mismatch samples (``make whole-search`` at d9a7360)
   * - R25
     - The search as planned cannot be simulated inside CI
     - high
     - one whole search a corner, carrying the function row of MODE high; mismatch samples take only the
       decisions at p - 2 and p + 2 (``decide``, R40) and their whole searches are a make target; the LO
       runs only from 5 ns before EN; ``benches/ngshared.py`` holds 10 ps steps only while the LO runs
     - ``search`` at the four locked corners (rows ``search_code`` to ``supply_current_search``); its CPU
       time beside it in the README
     - 1547 to 1612 s of CPU a search
       in CI (1391 s alone at tt, commit d9a7360), against more than 3600 s with one 10 ps step for the whole run
       (tt, the tree of commit 2be03ce, stopped by signoff's time-out)
   * - R26
     - A frequency target fixed in the logic is right at one CLK only
     - medium
     - the chosen method compares the loop's resonance with the radio's LO, so no frequency is fixed in the
       logic; CLK is exactly 32 MHz for the search's timing (the pin table)
     - the ``search`` bench at 32 MHz; the README's pin table
     - closed: ``trim_search`` counts only the 64 cycles of its wait
   * - R27
     - A count whose upper bits are clocked by another count's MSB is wrong by 16 for half the windows
     - medium
     - the chosen method counts no resonance; the one counter, the wait's, is a single synchronous 6-bit
       counter on CLK
     - the ``logic`` bench: EN's rise at the 66th CLK edge in every search; the planted fault
       ``search_wait_truncated`` (a wait of one cycle) is caught by ``logic_failures``
     - ``logic_failures`` 0 over 144 searches,
       EN at the 66th edge and DONE at the 75th; with the planted fault 40213 failed checks
   * - R51
     - CI is at its 30 minute aim before the search and the extracted variant are added
     - medium
     - the search's CPU cut where it buys nothing: 200 ps steps before the LO starts and 10 ps after,
       the truncation tolerance of ``decide`` (``xtrtol``), the LO from 5 ns before EN, the tone read over 50
       periods; every row stays in CI, and the README states CI's time when over the aim
     - CI time on a clean clone, measured
     - open: 43 min 2 s in the CI run of commit 2544289 (decide runs 402 to 595 s of CPU, searches 1054 to
       1187 s), 49 min 56 s at 15cd7e2 (``signoff/pending``, ``ci_time``); 28 min 57 s before the search (f225096)

Differential variant: the resonance detector's second form
----------------------------------------------------------

R46 to R50 came from the review of the detector's first form, R52 to R56 from the review of the plan for its
second form. The second form (``spice/resonance_detector.spice``, ``spice/lo_drive.spice``,
``spice/detector_comparator.spice``) is built as the plan sets out, with four changes that its runs forced
(``doc/failures.md``, "Resonance detector, second form"): the quad's gates stay on coupling MIMs with a bias,
the switches are 40 um and the LO drivers weak against the third harmonic, all four switches are off while EN
is low, and the quad's bias is 0.86 VDD. Figures are from the schematic, from the CI run of commit 7f372cc on
a clean clone unless another run is named. The tables above keep the first form's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 16 20

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure now
   * - R46
     - The decision rests on the timing of two separate gate chains, which the chop cannot remove
     - high
     - one drive node for each LO phase feeds both its injection MIM and the quad's coupling MIM; the chop
       routes the plates to SP or SN behind the MIMs and never touches the drive
     - ``decide`` in five samples at tt (row ``search_decisions_mismatch``); ``make decide-record``;
       ``make lo-timing``
     - both decisions right in all five samples at tt, the zero -1.13 to -0.78 codes against -0.92 nominal,
       and at the four locked corners (-0.92 to +0.37 codes); in ``make decide-record`` at 7f372cc, stopped
       before most runs ended, samples 1 to 4 at tt read a residual sigma of 0.14 code against the first
       form's 1.40 (``doc/search_method.md``); the timing error's sigma over 30 samples is 0.233 ps (R53)
   * - R47
     - The comparator's own offset lies behind the cancellation and is far above a code's share
     - high
     - an auto-zeroed preamplifier ahead of a StrongARM with 0.5 um latch devices: the CDS capacitors store
       the preamplifier's offset, its input sits where it has gain, and it keeps the latch's kick off the
       capacitors; 2/44 um rhigh loads against the kit's width draw of resistors
     - ``comparator`` over 30 samples at tt and at ss_hot (row ``comparator_offset``, sigma at most a
       quarter of a code at ss_hot, 2.0 mV)
     - the comparator's offset, sigma over 30 samples, is 0.63 mV at tt and 0.83 mV at ss_hot (worst sample
       -2.01 mV), against 2.0 mV; the five samples at tt decide with 26.3 mV or more at its input
   * - R48
     - With EN low the detector's four LO input inverters switch whenever the radio's LO runs
     - medium
     - each LO input is a NAND with EN (``lo_drive``); its stack's middle node is held by a weak, long
       pull-down while off
     - ``lo_idle`` at the four locked corners (row ``lo_idle_current``)
     - with EN low the supply current rises by 1.95 to 5.52 uA when the LO starts (``lo_idle``), against
       141.8 to 162.4 uA for the first form (work tree of 5acbc28)
   * - R49
     - The comparator is strobed before the chain has settled, so the decision still depends a little on
       CLK's duty cycle
     - low
     - 0.15 pF CDS capacitors in place of 0.3 pF, so that the second gain stage settles in about 2 ns
     - ``decide_duty55`` against ``decide`` (``make decide-record``)
     - not judged: the record's runs at 55 % duty were stopped before they ran. On a ``decide`` waveform of a
       work tree before commit 40a6050 with the same chain and 0.15 pF, GA - GB moved 0.2 to 2.3 mV between
       the 45 % and the 55 % strobe times, 0.02 to 0.04 code at tt, ss_hot and ff_cold
   * - R50
     - One ``trim_diff`` sample's operating point falls back to source stepping
     - medium
     - every node of the off detector has a dc path: the plates are held at VSS by small NMOS while EN is
       low, and the middle nodes of the gated LO inputs by weak pull-downs. Keeping the switches of half A
       on while off made the sweep fail at ss_cold (``doc/failures.md``)
     - ``trim_diff``'s 10 samples: no sample's time above twice the median
     - the ten ``trim_diff`` samples took 157 to 303 s of wall time each, median 232 s, sample 7 270 s
       (CI run, ten runs beside other benches on 8 cores)
   * - R52
     - A switch rc of 1 ps understates the injection switches' lag about twofold, and its drift over the
       corners
     - medium
     - the switches were sized from an ac deck of the injection path at the eight corners (40 um: 1.83 to
       2.99 ps; 120 um: 1.18 to 1.83 ps; 160 um: 1.10 to 1.69 ps); wider switches than 40 um tuned the source
       node towards the third harmonic and moved the balance by up to 10 codes at ff_cold, so 40 um stands,
       and their spread is taken in the timing error's budget; drawn in the detector's slot, their off
       capacitance is in the extracted netlist on which Lg and Ls were re-centred (R37)
     - the ac deck (a design deck, not kept); ``make lo-timing`` at the eight corners
     - the timing error over the eight corners reads -8.84 (ss_cold) to -5.98 ps (x_ff_cold_bcs), a spread of
       2.87 ps against the plan's 0.6 ps (``make lo-timing`` at 7f372cc); the switches' lag alone spreads by
       1.16 ps (ac), and the rest, latest at the cold slow corners, is not separated. The balance
       at the four locked corners lies within 1.3 codes of itself (R46), and the miss stands in
       ``signoff/pending``
   * - R53
     - The timing bench cannot see the second form's error
     - medium
     - ``study/lo_timing.py`` compares the fundamental of i(SP) - i(SN) with that of the quad's commutation
       of a dc current forced into its sources, in both chop states, with the sense gates at the amplifier's
       bias; a known-answer case delays the injection by 1.000 ps
     - ``make lo-timing`` (bench ``lo_timing_known``)
     - the known answer reads 1.003 ps (``lo_timing_known``); over 30 samples at tt the timing error spreads
       by 0.233 ps (sigma; 0.127 ps with the kit's length and width draws at zero), against 1.71 ps in the
       first form's bench (``make lo-timing`` at 7f372cc); the first cut of the rewritten bench held the
       sense gates at 0.55 V and read a spread of 14.2 ps from the sense current alone (``doc/failures.md``)
   * - R54
     - The record leaves half its spread unexplained by the timing bench
     - high
     - the record's samples rerun with parts of the detector steady (``make spread-record``, a model copy
       that keeps every device's draws, since the kit's agauss takes no draw where mm_ok is 0 and so moves
       every later device's draw)
     - ``doc/search_method.md``, "The first form's spread by part"
     - over samples 1 to 10 at tt (first form, 5acbc28): the injection paths carry 1.07 codes and the
       demodulation paths 1.14 codes of their own share (sigma), the LO input inverters 0.02, the quad 0.21,
       the sense devices 0.30 and the gain stages 0.07; with the lo paths steady, 30 samples spread by 0.39
       code against 1.40. The second form removes both lo paths
   * - R55
     - The offset budgets overspend the aim at ss_hot, and ten comparator samples cannot resolve the limit
     - medium
     - the comparator at a quarter of the smallest code's signal, held by its sigma over 30 samples at tt
       and at ss_hot; five decide samples at ss_hot in the record
     - rows ``comparator_offset``; ``make decide-record``
     - the comparator's sigma is 0.63 mV at tt and 0.83 mV at ss_hot over 30 samples each against 2.0 mV (a quarter of 8.2 mV a code at ss_hot in
       ``decide``); of the record's five samples at ss_hot one ended, deciding both codes right
   * - R56
     - No bench runs the LO with EN low, so the gating of R48 is never checked
     - medium
     - bench ``lo_idle``: from the operating point with EN low, the LO started through 50 ohm
     - row ``lo_idle_current`` at the four locked corners
     - the first form read a rise of 141.8 to 162.4 uA (work tree of 5acbc28); the second form 1.95 to 5.52 uA, with the LO at RFINP below -139 dBm
   * - R57
     - Idle-LO current figures and "draws no current" hold only from LOIN and LOQN high
     - low
     - documents name that start, and the static current of each ``lo_drive`` whose LO pin is high
     - reading ``spice/lo_drive.spice``
     - none
