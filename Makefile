CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= loop
CORNER ?= tt
PYTHON ?= python3

.PHONY: check test layout layout-plot quaddiv-range signoff sim lock lock-full curves logic reset flow logic-cases pending plots

# README test command: unit tests, the drawn divider, then the whole sign-off of every configuration
check: test layout signoff pending

test:
	$(PYTHON) -m pytest -q tests

# The divider's GDS, and its extracted netlist with the fingers of each device merged. The old GDS goes first, so that a script that stops half way can't leave a stale layout behind.
layout:
	@mkdir -p build/layout
	rm -f build/layout/quad_div.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/quad_div.tcl \
	    < /dev/null > build/layout/quad_div.log 2>&1 || { tail -n 20 build/layout/quad_div.log; exit 1; }
	@test -s build/layout/quad_div.gds || { tail -n 20 build/layout/quad_div.log; echo "layout: no GDS written"; exit 1; }
	rm -f build/layout/quad_div_magic.spice build/layout/quad_div_extracted.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl \
	    < /dev/null > extract.log 2>&1 || { tail -n 20 extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/quad_div_magic.spice spice/quad_div.spice build/layout/quad_div_extracted.spice

# picture of the drawn divider for its document
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/quad_div.gds doc/plots/quad_div_layout.png

# drawn divider's input range at each corner, extracted and schematic, run by hand (about 2 CPU-minutes)
RANGE_FIN := 1.6e9,2.0e9,2.4e9,2.6e9,3.8e9,4.2e9,5.0e9,5.5e9,6.0e9,6.5e9
quaddiv-range: layout
	@for corner in tt ss ff; do for view in "" --schematic; do \
	    signoff sim signoff/quad_div.toml quaddiv --corner $$corner --samples 0 -j 2 $$view --at fin=$(RANGE_FIN) | cut -c1-160; \
	done; done

# Every configuration runs even after one fails. The CPU line counts signoff and every simulation it waited for.
signoff:
	@status=0; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	mkdir -p build; times > build/signoff_cpu.txt; tail -n 1 build/signoff_cpu.txt | awk '{ n = split($$0, t, /[ms ]+/); printf "== sign-off CPU seconds: %.0f\n", 60 * t[1] + t[2] + 60 * t[3] + t[4] }'; \
	exit $$status

# one bench at one corner while designing
sim:
	signoff sim signoff/montail.toml $(BENCH) --corner $(CORNER)

lock:
	signoff sim signoff/montail.toml loop --corner $(CORNER)

# whole transistor loop from a 500 ps start, run by hand (50 to 100 CPU-minutes a corner)
lock-full:
	@mkdir -p build
	sed -e 's/^command = "python3 -m model.loop"$$/command = "python3 -m model.loop --full"/' \
	    -e '/^name = "loop"$$/,/^minutes/ s/^minutes = .*/minutes = 180/' signoff/montail.toml > build/lock_full.toml
	signoff sim build/lock_full.toml loop --corner $(CORNER)

# VCO amplitude and frequency at every cur and tail code, and the cur step in the running VCO, after the vco bench, for the logic's cases (build/.../curves.json)
curves:
	@mkdir -p build
	sed -e 's/^command = "python3 -m model.vco_bench"$$/command = "python3 -m model.vco_bench --curves"/' \
	    -e '/^name = "vco"$$/,/^minutes/ s/^minutes = .*/minutes = 60/' signoff/montail.toml > build/curves.toml
	signoff sim build/curves.toml vco --corner $(CORNER)

logic:
	signoff sim signoff/montail.toml logic --corner tt

reset:
	signoff sim signoff/montail.toml reset --corner tt

# the flow bench by hand, in build/flow (flow/run.sh alone stops at the routed database)
flow:
	$(PYTHON) -m model.flow_bench

# logic bench corner files from the newest vco bench curves run of each corner under build/signoff
logic-cases:
	$(PYTHON) -m model.logic_curves --corners tt,ss,ff --out tests/cases

pending:
	@echo "== signoff/pending"; cat signoff/pending

# plots from the last runs of `make lock`, `make sim BENCH=isf` and `make sim BENCH=vco` (need matplotlib)
plots:
	$(PYTHON) -m model.plot_lock build/signoff/montail.sim.loop/spec/loop/tt doc/plots/lock_tt.png --title "Lock at tt: settling run and transistor runs started in lock (schematic)"
	$(PYTHON) -m model.plot_noise build/signoff/montail.sim.isf/spec/isf/tt doc/plots/phase_noise_tt.png --title "VCO phase noise at tt, estimate from ISF and .noise (schematic)"
	$(PYTHON) -m model.plot_tuning build/signoff/montail.sim.vco/spec/vco/tt/vco.json doc/plots/tuning_tt.png --title "VCO tuning at tt, both modes (schematic)"
