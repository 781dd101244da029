# ------------------------------------------------------------------
# Makefile  RXDLL benches, tests and sign-off
# ------------------------------------------------------------------
CONFIG  := signoff/rxdll.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3

.PHONY: test unit signoff loop tune pump clocks eqcheck start plots pending

# ---------------- CI entry ----------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict.
signoff:
	@signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---------------- signoff/pending ----------------"
	@cat signoff/pending

# ---------------- single benches at one corner ----------------
loop tune pump clocks eqcheck start:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------- plots ----------------
plots:
	$(PYTHON) benches/plot_tune.py build/signoff/rxdll.sim.tune/spec/tune/$(CORNER)/tune_data.csv doc/tune_tt.png
	$(PYTHON) benches/plot_loop.py build/signoff/rxdll.sim.loop/spec/loop/$(CORNER) doc/lock_tt.png

# ---------------- corner crossings, outside CI ----------------
# tune, pump, clocks and eqcheck once at each crossing of
# crossings/rxdll_crossings.toml. Exits non-zero when a run fails to
# simulate; a missed row is only recorded.
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py
