# ------------------------------------------------------------------
# Makefile  RXDLL benches, tests and sign-off
# ------------------------------------------------------------------
CONFIG  := signoff/rxdll.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3

.PHONY: test unit signoff loop tune pump clocks eqcheck start plots pending loop-range

# ---------------- CI entry ----------------
test: synth unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Yosys must find no latch and no multiple driver in rxdll_ctrl.
.PHONY: synth
synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log rtl/synth.ys

# The pending list is printed whatever the verdict.
signoff:
	@signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---------------- signoff/pending ----------------"
	@cat signoff/pending

# ---------------- single benches at one corner ----------------
loop tune pump clocks eqcheck start:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------- loop at the range ends, outside CI ----------------
# About 25 CPU minutes a frequency at tt; figures go into doc/notes/loop-range.md.
loop-range:
	signoff sim $(CONFIG) loop --corner tt_0p70v_25c --at f_ref_ghz=1.6,2.4 --out build/signoff/loop-range

# ---------------- main loop mismatch budget, outside CI ----------------
# About 45 CPU minutes over the three corners; the table goes into
# doc/mismatch_budget_loop.md.
.PHONY: mismatch-loop-budget
mismatch-loop-budget:
	$(PYTHON) benches/mismatch_loop_budget.py --out build/mismatch_loop_budget/budget.txt

# ---------------- plots ----------------
plots:
	$(PYTHON) benches/plot_tune.py build/signoff/rxdll.sim.tune/spec/tune/$(CORNER)/tune_data.csv doc/tune_tt.png
	$(PYTHON) benches/plot_loop.py build/signoff/rxdll.sim.loop/spec/loop/$(CORNER) doc/lock_tt.png

# ---------------- phase noise estimate ----------------
.PHONY: phasenoise
phasenoise:
	signoff sim $(CONFIG) model --corner tt_0p70v_25c
	$(PYTHON) benches/plot_phase_noise.py build/signoff/rxdll.sim.model/spec/model/tt_0p70v_25c/jitter_sources.csv tt_0p70v_25c doc/phase_noise_tt.png

# ---------------- corner crossings, outside CI ----------------
# tune, pump, clocks and eqcheck once at each crossing of
# crossings/rxdll_crossings.toml. Exits non-zero when a run fails to
# simulate; a missed row is only recorded.
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py
