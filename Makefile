# Deskew DLL: build and test targets.
CELLS    := rx dstage rbias cp vpre salatch tspc_div4 pumpctl d2s clkbuf
NETDIR   := build/netlist
PYTHON   ?= python3
XSCHEM   := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'

.PHONY: netlists loop loop-seeds loop-supply line line-mismatch unit test plots clean fits fits-box

netlists: $(CELLS:%=$(NETDIR)/%.spice)

$(NETDIR)/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/sym/*.sym)
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build

# Tests of the benches' own measurement code, the model and the readers
unit:
	$(PYTHON) -m pytest -q tests

# The unit tests, then the sign-off, whole, then the open items. Passes on SIGNOFF PASS or SIGNOFF OPEN only.
test: netlists unit
	@rm -f build/signoff.out
	signoff run signoff/deskew_dll.toml 2>&1 | tee build/signoff.out
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@echo "== bench wall and core times"; $(PYTHON) .ci/walltimes.py build/signoff/deskew_dll
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The transistor loop at typical, 3.2 GHz, printing its figures.
loop: netlists
	$(PYTHON) benches/loop.py --corner tt_0v70_25c --fref 3.2e9

# The transistor loop with every transistor of every instance drawn (delvtrand, 15 mV), from the bench's
# nominal preset: seeds 1-5 at typical 3.2 GHz, seed 6 at ss 3.2 GHz, seed 7 at ff 2.4 GHz, seven runs at
# once. Outside CI for its cost (470-700 core-s a run, 18 minutes in all on 8 shared cores); each run's output is in build/loop-seeds.
SEED_RUNS := tt_0v70_25c:3.2e9:1 tt_0v70_25c:3.2e9:2 tt_0v70_25c:3.2e9:3 tt_0v70_25c:3.2e9:4 \
             tt_0v70_25c:3.2e9:5 ss_0v665_105c:3.2e9:6 ff_0v735_0c:2.4e9:7
loop-seeds: netlists
	@mkdir -p build/loop-seeds
	@printf '%s\n' $(SEED_RUNS) | tr : ' ' | xargs -P 7 -L 1 sh -c \
	  '$(PYTHON) benches/loop.py --corner $$0 --fref $$1 --seed $$2 > build/loop-seeds/$$0-$$1-s$$2.out 2>&1; \
	  echo "$$0 $$1 seed $$2: exit $$?"'
	@grep -H -E '^(lock_held|start_error_ps|static_error_ps|dither_pp_ps|reversals_16) =' build/loop-seeds/*.out

# The transistor loop at typical, 3.2 GHz, with the supply stepped by -35 and +35 mV 8 updates after LOCKED
# (VPRE and the clamp taps move with it) and 24 updates watched after the step; both runs at once. Outside
# CI for its cost (about 400 core-s a run); each run's output is in build/loop-supply.
SUPPLY_STEPS := -35 35
loop-supply: netlists
	@mkdir -p build/loop-supply
	@printf '%s\n' $(SUPPLY_STEPS) | xargs -P 2 -I STEP sh -c \
	  '$(PYTHON) benches/loop.py --corner tt_0v70_25c --fref 3.2e9 --supply-step STEP \
	  > build/loop-supply/tt_0v70_25c-3.2e9-stepSTEPmv.out 2>&1; echo "step STEP mV: exit $$?"'
	@grep -H -E '^(lock_held|step_[a-z_]+) =' build/loop-supply/*.out

line: netlists
	$(PYTHON) benches/line.py

# The line's mismatch run with each seed's dead level as well, at the two points of the bench
# line_mismatch; outside CI for its cost (about 9.5 min a seed while the line dies below the upper trip).
line-mismatch: netlists
	$(PYTHON) benches/line.py --mismatch --dead --corner ss_0v665_105c --temp 0
	$(PYTHON) benches/line.py --mismatch --dead --corner ff_0v735_0c --temp 105

# The fits the logic bench reads (tests/cases/fits), from the model bench at tt 0 C, ss 105 C and ff 0 C,
# each stamped with the commit that made it.
fits: netlists
	$(PYTHON) model/write_fits.py

# The fits the model bench's drift runs read (tests/cases/fits_box): the model bench at each process corner
# at 0.665 and 0.735 V and at 0 and 105 C, four runs at once, each stamped with the commit that made it.
# Outside CI for its cost (260-400 core-s a run, about 18 minutes on 4 cores); each run's output is in
# build/fits-box.
fits-box: netlists
	$(PYTHON) model/write_fits.py --box

# The datasheet's plots (doc/img), from the last `make line` and `make loop` runs.
plots:
	$(PYTHON) doc/plots.py
