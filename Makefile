# wetrail: build and check.
#   make build     compile the floating-gate load (va/fgcell.va) with OpenVAF into build/
#   make ratings   regenerate the cycle bench's device-ratings include (benches/cycle_ratings.inc)
#                  from the netlists: spice/*.spice and the kit's sky130_fd_sc_hd cells
#   make test      the measurement code's own tests
#   make layout    draw the negative pump core (layout/npump_core.py) into build/layout/
#   make layout-plot  its picture, doc/npump_core_layout.png
#   make signoff   `signoff run` on each configuration in signoff/ (minutes; see README)
#   make check     all of the above, then the pending list: the command that CI runs
#   make cycle     the main job: the cycle bench at the typical corner
#   make crossings each block's short bench at three crossings of the specification's ranges
#                  (crossings/wetrail_crossings.toml; outside CI, results in doc/crossings.md;
#                  the fourth, ss_cold_lowrc, is a corner of signoff/wetrail.toml, run in CI)
#   make mc30      the cycle at tt over 30 fixed-seed mismatch samples (outside CI, hours)
#   make settle-mc the settle bench at tt over CI's ten fixed-seed mismatch samples
#                  (sweeps/wetrail_settle_mc.toml; outside CI, about an hour on eight cores)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: build ratings layout layout-plot test signoff check cycle crossings mc30 settle-mc clean

build: build/fgcell.osdi

build/%.osdi: va/%.va
	mkdir -p build
	openvaf $< -o $@

# the include names every device's nodes: remake it whenever a netlist or the bench changes
ratings: benches/cycle_ratings.inc

benches/cycle_ratings.inc: benches/post/ratings_gen.py benches/cycle.sp $(wildcard spice/*.spice)
	python3 benches/post/ratings_gen.py benches/cycle.sp $@

layout: build/layout/npump_core.gds

build/layout/npump_core.gds: layout/npump_core.py
	$(PYTHON_EXE) layout/npump_core.py $@

layout-plot: doc/npump_core_layout.png

doc/npump_core_layout.png: build/layout/npump_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

test: build
	python3 -m pytest -q tests

signoff: build ratings layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test
	@echo "== signoff/pending (rows not met and parts not built yet)"
	@cat signoff/pending
	$(MAKE) signoff

cycle: build layout ratings
	signoff sim signoff/wetrail.toml cycle --corner tt --samples 0

CROSSINGS := ss_cold_hv,ff_hot_lv,ff_hot_phi
crossings: build layout
	signoff sim crossings/wetrail_crossings.toml cmp pump tapstep lvlsh tdis ovp --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

mc30: build layout ratings
	signoff sim signoff/wetrail.toml cycle --corner tt --samples 30 -j 8 --out build/mc30

settle-mc: build layout
	signoff sim sweeps/wetrail_settle_mc.toml settle --corner tt --samples 10 -j 8 --out build/settle_mc

clean:
	rm -rf build
