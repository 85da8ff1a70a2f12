PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf stab trim func iip3 zin

.PHONY: all netlists unit signoff test characterise clean

all: netlists

netlists:
	$(PYTHON) spice/lna_stage.py
	$(PYTHON) benches/decks.py

unit:
	$(PYTHON) -m pytest -q

signoff: netlists
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

characterise: netlists
	for bench in $(BENCHES); do signoff sim signoff/bistune.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build
