# ------------------------------------------------------------------
# Makefile  RXDLL benches, tests and sign-off
# ------------------------------------------------------------------
CONFIG  := signoff/rxdll.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3

.PHONY: test unit signoff loop tune pump clocks eqcheck start plots pending loop-range mismatch-budget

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

# ---------------- line mismatch budget, outside CI ----------------
# Interval error by device group at the three corners, line alone and
# re-locked, three seeds a group. About 30 CPU minutes a corner; the table
# goes to build/mismatch_budget/mismatch_budget.csv and doc/mismatch_budget.md.
BUDGET_CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

mismatch-budget:
	for corner in $(BUDGET_CORNERS); do \
		signoff sim $(CONFIG) clocks --corner $$corner --out build/signoff/budget-$$corner || exit 1; \
	done
	$(PYTHON) benches/mismatch_budget.py --jobs 3 --out build/mismatch_budget \
		$(foreach corner,$(BUDGET_CORNERS),--corner $(corner)=build/signoff/budget-$(corner)/spec/clocks/$(corner))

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

# ---------------- mismatch bench over 50 seeds, outside CI ----------------
# Seeds 101 to 150 at each corner; signoff's spec/table.md and values.csv of
# each corner's folder, and each seed's command.log, hold its figures. The
# 99-cycle confirming run costs about twice the 43-cycle run of revision
# 5bc1abb (1.0 to 1.9 CPU minutes a seed there, about 205 CPU minutes in
# all), 0.75 to 1.10 times the tt loop bench a seed (doc/mismatch.md, 3.3).
MISMATCH_SEEDS := $(shell seq -s, 101 150)

.PHONY: mismatch-seeds
# A seed whose run fails (no lock point for the detector) is a result, so
# every corner runs and the target fails at the end.
mismatch-seeds:
	status=0; \
	for corner in tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c; do \
	    signoff sim $(CONFIG) mismatch --corner $$corner --at mismatch_seed=$(MISMATCH_SEEDS) --out build/mismatch-seeds/$$corner || status=1; \
	done; \
	$(PYTHON) benches/mismatch_seeds.py build/mismatch-seeds || status=1; \
	exit $$status

# ---------------- mismatch sweeps, outside CI ----------------
# m=N devices against their expanded instances on the same draw, line deck,
# seeds 101 to 105 at each corner; about 4 CPU minutes a corner at tt.
.PHONY: mismatch-expand
mismatch-expand:
	for corner in tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c; do \
	    signoff sim sweeps/rxdll_mismatch.toml mismatch_expand --corner $$corner --out build/mismatch-expand/$$corner || exit 1; \
	done
