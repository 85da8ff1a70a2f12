PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf stab trim func iip3 zin
DIFF_BENCHES := rf_diff stab_diff trim_diff decide search lo_idle logic

PACKAGES := numpy scipy scikit-rf pytest matplotlib

.PHONY: all packages netlists layout layout-png unit rules signoff test characterise crossings datasheet touchstone noise-table search-study search-record search-loop decide-record spread-record whole-search lo-timing clean

all: netlists

# the python packages that the benches, the model and the tests import
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

netlists:
	$(PYTHON) spice/lna_stage.py
	$(PYTHON) benches/decks.py

# the drawn core; GDS stays under build/
layout: build/bistune.gds build/bistune_diff.gds build/detector_comparator.gds

# The kit's PCell library writes each preprocessed device module to a fixed name in the temporary folder and
# deletes it after loading, so two KLayout runs that start together (signoff builds faults side by side) can
# lose a module between them. Each run here has a temporary folder of its own.
KLAYOUT := tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

build/bistune.gds: layout/bistune.py
	mkdir -p build
	$(KLAYOUT) -r layout/bistune.py -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

build/bistune_diff.gds: layout/bistune_diff.py layout/resonance_detector.py layout/detector_comparator.py layout/bistune.py
	mkdir -p build
	$(KLAYOUT) -r layout/bistune_diff.py -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# the comparator drawn alone, for its own bench
build/detector_comparator.gds: layout/detector_comparator.py layout/bistune.py
	mkdir -p build
	$(KLAYOUT) -r layout/detector_comparator.py -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

# the committed pictures of the drawn cores
layout-png: build/bistune.gds build/bistune_diff.gds
	$(KLAYOUT) -r layout/snapshot.py -rd gds=build/bistune.gds -rd png=doc/layout.png; status=$$?; rm -rf $$tmp; exit $$status
	$(KLAYOUT) -r layout/snapshot.py -rd gds=build/bistune_diff.gds -rd png=doc/layout_diff.png; status=$$?; rm -rf $$tmp; exit $$status

unit: packages
	$(PYTHON) -m pytest -q

# LU.b and the wide-line spacing rules, measured by the project's own script as well as by the kit's deck
rules: layout
	$(PYTHON) layout/rules.py build/bistune.gds
	$(PYTHON) layout/rules.py build/bistune_diff.gds --top bistune_diff
	$(PYTHON) layout/rules.py build/detector_comparator.gds --top detector_comparator

# each drawn core's two configurations run one after the other, since both extract it: bistune's on 2 cores,
# and beside them bistune_diff's on 8, two more than the machine's 8 while bistune's group runs (its spec
# group took 950 s in the CI run of commit f225096), so that the differential one, whose four whole searches
# and nine decide runs are most of CI's CPU, has all 8 after that
SIGNOFF_GROUPS := bistune,bistune_core:2 bistune_diff_core,bistune_diff:8

signoff: packages netlists layout
	cat signoff/pending
	rm -rf build/signoff_logs && mkdir -p build/signoff_logs
	for group in $(SIGNOFF_GROUPS); do \
	  names=$${group%%:*}; cores=$${group##*:}; \
	  (for name in $$(echo $$names | tr , ' '); do \
	     signoff run signoff/$$name.toml -j $$cores > build/signoff_logs/$$name.log 2>&1; echo $$? > build/signoff_logs/$$name.status; \
	   done) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	  if [ -f build/signoff_logs/$$name.status ]; then cat build/signoff_logs/$$name.log; \
	    [ "$$(cat build/signoff_logs/$$name.status)" = 0 ] || status=1; \
	  else echo "$$config is in no group of SIGNOFF_GROUPS, so it was not run"; status=1; fi; \
	done; exit $$status

test: unit rules signoff

characterise: packages netlists layout
	for bench in $(BENCHES); do signoff sim signoff/bistune.toml $$bench --corner tt || exit 1; done
	for bench in $(DIFF_BENCHES); do signoff sim signoff/bistune_diff.toml $$bench --corner tt || exit 1; done

CROSSINGS := x_ss_cold_bcs x_ff_hot_lv x_ss_hot_wcs x_ff_cold_bcs

# outside CI: rf and func at the crossings, and rf at tt over 10 fixed-seed mismatch samples;
# four runs at a time, each one ngspice thread; on the extracted core, or with SCHEMATIC=1 on the schematic
CROSSINGS_FLAGS := $(if $(SCHEMATIC),--schematic,)
crossings: packages netlists layout
	rm -rf build/crossings && mkdir -p build/crossings && date -u +"%Y-%m-%d %H:%M UTC" > build/crossings/date
	(for c in $(CROSSINGS); do for b in rf func; do echo "build/crossings/$$c.$$b $$b --corner $$c"; done; done; \
	 echo "build/crossings/tt_mismatch.rf rf --corner tt --samples 10") | \
	 xargs -P 4 -I{} sh -c 'set -- {}; out=$$1; shift; signoff sim crossings/bistune.toml "$$@" $(CROSSINGS_FLAGS) --out $$out > $$out.log 2>&1; true'
	$(PYTHON) crossings/record.py

DATASHEET_CORNERS := tt ss_hot ff_cold ss_cold

# $(call corner_runs,BENCH,CORNERS,FOLDER): BENCH of datasheet/bistune.toml at each corner into FOLDER/CORNER,
# two runs at a time, each one ngspice thread, with the date and the commit beside them
define corner_runs
	date -u +"%Y-%m-%d %H:%M UTC" > $(3)/date
	git describe --always --dirty > $(3)/commit
	for c in $(2); do echo $$c; done | \
	 xargs -P 2 -I{} sh -c 'OMP_NUM_THREADS=1 signoff sim datasheet/bistune.toml $(1) --corner {} -j 1 --out $(3)/{} > $(3)/{}.log 2>&1 || { echo "$(1) at {} failed: see $(3)/{}.log"; exit 1; }'
endef

# outside CI: the datasheet's curves on the extracted core at the four locked corners, two runs at a time,
# each one ngspice thread; datasheet/plots.py then writes doc/*.png and doc/datasheet_curves.md
datasheet: packages netlists layout
	rm -rf build/datasheet && mkdir -p build/datasheet
	$(call corner_runs,curves,$(DATASHEET_CORNERS),build/datasheet)
	$(PYTHON) datasheet/plots.py

# outside CI, never committed: each corner's and code's 2-port file over 2.00 to 2.80 GHz from the curves bench
touchstone: packages netlists layout
	rm -rf build/touchstone && mkdir -p build/touchstone/runs
	$(call corner_runs,curves,$(DATASHEET_CORNERS),build/touchstone/runs)
	for c in $(DATASHEET_CORNERS); do mkdir -p build/touchstone/$$c; \
	 for n in 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15; do \
	  cp build/touchstone/runs/$$c/spec/curves/$$c/wide$$n.s2p build/touchstone/$$c/bistune_code$$n.s2p || exit 1; done; done
	echo "bistune_codeNN.s2p: extracted core at trim code NN and the corner of its folder, 2.00 to 2.80 GHz, 50 ohm; port 1 at the source side of Lg with the Lg, Ls, 50 fF pads and 1 nH VDD and VSS bond wires of benches/board.spice in place; port 2 at OUT, 50 ohm behind a DC block, with Ld and the 100 fF mixer load in place (datasheet/bistune.toml, bench curves, commit $$(git describe --always --dirty))" > build/touchstone/README.txt

NOISE_CORNERS := tt ss_hot

# outside CI: where the noise at 2.44 GHz comes from, by group of devices, on the extracted core at tt and
# ss_hot, two runs at a time, each one ngspice thread; datasheet/noise_table.py then writes doc/noise_contributors.md
noise-table: packages netlists layout
	rm -rf build/noise && mkdir -p build/noise
	$(call corner_runs,noise,$(NOISE_CORNERS),build/noise)
	$(PYTHON) datasheet/noise_table.py

SEARCH_CORNERS := tt ss_hot ff_cold ss_cold x_ss_cold_bcs x_ff_hot_lv x_ss_hot_wcs x_ff_cold_bcs

# outside CI: the study that chooses the start-up search's detector, on the differential schematic at the
# locked corners and the crossings, two runs at a time, each one ngspice thread (about two hours);
# study/record.py then writes doc/search_method.md
search-study: packages
	rm -rf build/search && mkdir -p build/search
	date -u +"%Y-%m-%d %H:%M UTC" > build/search/date
	git describe --always --dirty > build/search/commit
	(for c in $(SEARCH_CORNERS); do for b in sweep lo_search osc_loop; do echo "$$b $$c"; done; done; \
	 for b in lo_codes load wait osc_start; do echo "$$b tt"; done) | \
	 xargs -P 2 -L 1 sh -c 'signoff sim study/search.toml $$0 --corner $$1 -j 1 --out build/search/$$0_$$1 > build/search/$$0_$$1.log 2>&1; true'
	$(PYTHON) study/record.py

# the record alone, from the runs already in build/search
search-record:
	$(PYTHON) study/record.py

# outside CI: the study's LO detector on the present core and board at the study's eight corners, two runs at
# a time, each one ngspice thread (about half an hour); study/loop_record.py then rewrites its own section of
# doc/search_method.md. A corner that fails leaves its log for the record and does not stop the others.
search-loop: packages
	rm -rf build/search_loop && mkdir -p build/search_loop
	date -u +"%Y-%m-%d %H:%M UTC" > build/search_loop/date
	git describe --always --dirty > build/search_loop/commit
	for c in $(SEARCH_CORNERS); do echo $$c; done | \
	 xargs -P 2 -I{} sh -c 'OMP_NUM_THREADS=1 signoff sim study/search.toml loop --corner {} -j 1 --out build/search_loop/loop_{} > build/search_loop/loop_{}.log 2>&1; true'
	$(PYTHON) study/loop_record.py

DECIDE_JOBS ?= 6
DECIDE_SAMPLES ?= 30
DECIDE_HOT_SAMPLES ?= 10
DECIDE_SAMPLE_SETS := tt:$(DECIDE_SAMPLES) ss_hot:$(DECIDE_HOT_SAMPLES)
DECIDE_RUNS ?= $(DATASHEET_CORNERS:%=decide:%) $(CROSSINGS:%=decide:%) \
 $(foreach c,$(DATASHEET_CORNERS),decide_plus2:$(c) decide_minus2:$(c) decide_duty55:$(c))

# outside CI: the resonance detector's decisions on the differential schematic. Bench decide runs first over
# DECIDE_SAMPLES fixed-seed mismatch samples at tt, then over DECIDE_HOT_SAMPLES at ss_hot (seeds 1 up; a
# count of 0 skips its set), each set with all DECIDE_JOBS; then the nominal BENCH:CORNER runs of
# DECIDE_RUNS (study/decide.toml), DECIDE_JOBS at a time, each one ngspice thread. A run that fails keeps its
# log and exit status for the record, and the others go on. study/decide_record.py then rewrites its own
# section of doc/search_method.md (run alone, it retypes the section from build/decide). A short check, for
# example:
# make decide-record DECIDE_JOBS=2 DECIDE_SAMPLES=2 DECIDE_HOT_SAMPLES=1 DECIDE_RUNS="decide:tt decide_duty55:tt"
decide-record: packages
	rm -rf build/decide && mkdir -p build/decide
	date -u +"%Y-%m-%d %H:%M UTC" > build/decide/date
	git describe --always --dirty > build/decide/commit
	for set in $(DECIDE_SAMPLE_SETS); do echo $$set; done > build/decide/samples
	for run in $(DECIDE_RUNS); do echo $$run; done > build/decide/runs
	for set in $(DECIDE_SAMPLE_SETS); do \
	 corner=$${set%%:*}; count=$${set##*:}; [ "$$count" -gt 0 ] || continue; \
	 OMP_NUM_THREADS=1 signoff sim study/decide.toml decide --corner $$corner --samples $$count -j $(DECIDE_JOBS) \
	  --out build/decide/decide_$${corner}_samples > build/decide/decide_$${corner}_samples.log 2>&1; \
	 echo $$? > build/decide/decide_$${corner}_samples.status; \
	done
	tr ':' ' ' < build/decide/runs | \
	 xargs -r -P $(DECIDE_JOBS) -L 1 sh -c 'OMP_NUM_THREADS=1 signoff sim study/decide.toml $$0 --corner $$1 -j 1 \
	  --out build/decide/$$0_$$1 > build/decide/$$0_$$1.log 2>&1; echo $$? > build/decide/$$0_$$1.status'
	$(PYTHON) study/decide_record.py

SPREAD_JOBS ?= 3
SPREAD_SAMPLES ?= 30
SPREAD_PART_SAMPLES ?= 10
SPREAD_PARTS ?= decide_p steady_lo_inputs steady_injection steady_demodulation steady_quad steady_sense steady_gain

# outside CI: the detector's spread by part (study/decide.toml, benches decide_p and steady_*): one decision at
# p = 7 nominal, then SPREAD_SAMPLES fixed-seed samples at tt with the lo paths steady, then SPREAD_PART_SAMPLES
# samples of each of SPREAD_PARTS, SPREAD_JOBS runs at a time; study/spread_record.py types the record
spread-record: packages
	rm -rf build/spread && mkdir -p build/spread
	date -u +"%Y-%m-%d %H:%M UTC" > build/spread/date
	git describe --always --dirty > build/spread/commit
	echo $(SPREAD_SAMPLES) > build/spread/samples
	echo $(SPREAD_PART_SAMPLES) > build/spread/part_samples
	echo $(SPREAD_PARTS) > build/spread/part_benches
	OMP_NUM_THREADS=1 signoff sim study/decide.toml decide_p --corner tt -j 1 --out build/spread/nominal > build/spread/nominal.log 2>&1; \
	 echo $$? > build/spread/nominal.status
	OMP_NUM_THREADS=1 signoff sim study/decide.toml steady_lo --corner tt --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) \
	 --out build/spread/lo > build/spread/lo.log 2>&1; echo $$? > build/spread/lo.status
	OMP_NUM_THREADS=1 signoff sim study/decide.toml $(SPREAD_PARTS) --corner tt --samples $(SPREAD_PART_SAMPLES) -j $(SPREAD_JOBS) \
	 --out build/spread/parts > build/spread/parts.log 2>&1; echo $$? > build/spread/parts.status
	$(PYTHON) study/spread_record.py

WHOLE_SEARCH_JOBS ?= 6
WHOLE_SEARCH_SAMPLES ?= 5
WHOLE_SEARCH_CROSSINGS ?= $(CROSSINGS)

# outside CI: the whole start-up search from power-up (bench search of study/decide.toml) on the differential
# schematic, over WHOLE_SEARCH_SAMPLES fixed-seed mismatch samples at tt (seeds 1 up) and once at each of
# WHOLE_SEARCH_CROSSINGS. A run took 1279 to 1387 s of CPU at d9a7360. At most WHOLE_SEARCH_JOBS runs at a time, each
# one ngspice thread: the samples go first with all the jobs, then the crossings. A run that fails keeps its
# log and exit status for the record, and the others go on. study/whole_search_record.py then rewrites its
# own section of doc/search_method.md (run alone, it retypes the section from build/whole_search).
whole-search: packages
	rm -rf build/whole_search && mkdir -p build/whole_search
	date -u +"%Y-%m-%d %H:%M UTC" > build/whole_search/date
	git describe --always --dirty > build/whole_search/commit
	echo $(WHOLE_SEARCH_SAMPLES) > build/whole_search/samples
	for c in $(WHOLE_SEARCH_CROSSINGS); do echo $$c; done > build/whole_search/crossings
	if [ $(WHOLE_SEARCH_SAMPLES) -gt 0 ]; then \
	 OMP_NUM_THREADS=1 signoff sim study/decide.toml search --corner tt --samples $(WHOLE_SEARCH_SAMPLES) -j $(WHOLE_SEARCH_JOBS) \
	  --out build/whole_search/search_tt > build/whole_search/search_tt.log 2>&1; echo $$? > build/whole_search/search_tt.status; fi
	xargs -r -P $(WHOLE_SEARCH_JOBS) -I{} sh -c 'OMP_NUM_THREADS=1 signoff sim study/decide.toml search --corner {} --samples 0 -j 1 \
	  --out build/whole_search/search_{} > build/whole_search/search_{}.log 2>&1; echo $$? > build/whole_search/search_{}.status' \
	  < build/whole_search/crossings
	$(PYTHON) study/whole_search_record.py

LO_TIMING_SAMPLES ?= 30
LO_TIMING_JOBS ?= 2
LO_TIMING_DIR ?= build/lo_timing

# outside CI: the timing error between the resonance detector's injection current and its quad's commutation
# (the detector alone, study/lo_timing.py) at the study's eight corners, its known answer at tt, and
# LO_TIMING_SAMPLES fixed-seed samples at tt with the kit's mismatch in full and with its size-independent
# width and length draws at zero; LO_TIMING_JOBS runs at a time, each one ngspice thread. A run that fails
# keeps its log and the others go on. study/lo_timing_budget.py then checks the spread over the corners, the
# known answer and the samples' sigma.
lo-timing: packages
	rm -rf $(LO_TIMING_DIR) && mkdir -p $(LO_TIMING_DIR)
	git describe --always --dirty > $(LO_TIMING_DIR)/commit
	(for c in $(SEARCH_CORNERS); do echo "lo_timing $$c"; done; echo "lo_timing_known tt") | \
	 xargs -P $(LO_TIMING_JOBS) -L 1 sh -c 'OMP_NUM_THREADS=1 signoff sim study/decide.toml $$0 --corner $$1 -j 1 \
	  --out $(LO_TIMING_DIR)/$$0_$$1 > $(LO_TIMING_DIR)/$$0_$$1.log 2>&1; true'
	OMP_NUM_THREADS=1 signoff sim study/decide.toml lo_timing lo_timing_no_geometry --corner tt --samples $(LO_TIMING_SAMPLES) \
	 -j $(LO_TIMING_JOBS) --out $(LO_TIMING_DIR)/samples > $(LO_TIMING_DIR)/samples.log 2>&1; true
	cat $(LO_TIMING_DIR)/*.log
	$(PYTHON) study/lo_timing_budget.py $(LO_TIMING_DIR)

clean:
	rm -rf build
