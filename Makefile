CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= loop
CORNER ?= tt
PYTHON ?= python3

.PHONY: check test signoff sim lock pending plots

# README test command: unit tests, then the whole sign-off of every configuration
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# one bench at one corner while designing
sim:
	signoff sim signoff/montail.toml $(BENCH) --corner $(CORNER)

lock:
	signoff sim signoff/montail.toml loop --corner tt

pending:
	@echo "== signoff/pending"; cat signoff/pending

# lock transient plot from the last `make lock` run (needs matplotlib)
plots:
	$(PYTHON) -m model.plot_lock build/signoff/montail.sim.loop/spec/loop/tt doc/plots/lock_tt.png --title "Lock at tt, whole transistor loop (schematic)"
