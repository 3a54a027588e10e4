# wetrail: build and check.
#   make build     compile the floating-gate load (va/fgcell.va) with OpenVAF into build/
#   make test      the measurement code's own tests
#   make layout    draw the negative pump core (layout/npump_core.py) into build/layout/
#   make layout-plot  its picture, doc/npump_core_layout.png
#   make signoff   `signoff run` on each configuration in signoff/ (minutes; see README)
#   make check     all of the above, then the pending list: the command that CI runs
#   make cycle     the main job: the cycle bench at the typical corner

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: build layout layout-plot test signoff check cycle clean

build: build/fgcell.osdi

build/fgcell.osdi: va/fgcell.va
	mkdir -p build
	openvaf $< -o $@

layout: build/layout/npump_core.gds

build/layout/npump_core.gds: layout/npump_core.py
	$(PYTHON_EXE) layout/npump_core.py $@

layout-plot: doc/npump_core_layout.png

doc/npump_core_layout.png: build/layout/npump_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

test: build
	python3 -m pytest -q tests

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test
	@echo "== signoff/pending (rows not met and parts not built yet)"
	@cat signoff/pending
	$(MAKE) signoff

cycle: build layout
	signoff sim signoff/wetrail.toml cycle --corner tt --samples 0

clean:
	rm -rf build
