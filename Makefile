PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf stab trim func iip3 zin

.PHONY: all netlists layout layout-png unit rules signoff test characterise crossings clean

all: netlists

netlists:
	$(PYTHON) spice/lna_stage.py
	$(PYTHON) benches/decks.py

# the drawn core; GDS stays under build/
layout: build/bistune.gds

build/bistune.gds: layout/bistune.py
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bistune.py -rd out=$@

# the committed picture of the drawn core
layout-png: build/bistune.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=docs/layout.png

unit:
	$(PYTHON) -m pytest -q

# LU.b and the wide-line spacing rules, measured by the project's own script as well as by the kit's deck
rules: build/bistune.gds
	$(PYTHON) layout/rules.py build/bistune.gds

signoff: netlists layout
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit rules signoff

characterise: netlists
	for bench in $(BENCHES); do signoff sim signoff/bistune.toml $$bench --corner tt || exit 1; done

CROSSINGS := x_ss_cold_bcs x_ff_hot_lv x_ss_hot_wcs x_ff_cold_bcs

# outside CI: rf and func at the crossings, and rf at tt over 10 fixed-seed mismatch samples;
# four runs at a time, each one ngspice thread; on the extracted core, or with SCHEMATIC=1 on the schematic
CROSSINGS_FLAGS := $(if $(SCHEMATIC),--schematic,)
crossings: netlists layout
	rm -rf build/crossings && mkdir -p build/crossings && date -u +"%Y-%m-%d %H:%M UTC" > build/crossings/date
	(for c in $(CROSSINGS); do for b in rf func; do echo "build/crossings/$$c.$$b $$b --corner $$c"; done; done; \
	 echo "build/crossings/tt_mismatch.rf rf --corner tt --samples 10") | \
	 xargs -P 4 -I{} sh -c 'set -- {}; out=$$1; shift; signoff sim crossings/bistune.toml "$$@" $(CROSSINGS_FLAGS) --out $$out > $$out.log 2>&1; true'
	$(PYTHON) crossings/record.py

clean:
	rm -rf build
