# ----------------------------------------------------------------------------
# Makefile  set-up, tests and sign-off of pesspll
# ----------------------------------------------------------------------------
SHELL   := bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCKRUN := build/signoff/pesspll.sim.loop/spec/loop/tt

.PHONY: setup lock test unit signoff headers startup modes clean

# Python packages the benches, tests and plots import, and pytest-xdist,
# which runs the unit tests side by side
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest pytest-xdist numpy matplotlib

# The main job: the loop bench at typical (the settling run from vmid, then
# the in-lock runs on the whole transistor deck and the model comparison),
# and the settling run's plot
lock: setup
	signoff sim signoff/pesspll.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOCKRUN)/settle.txt doc/lock_tt.png

# Unit tests, then every configuration signed off whole
test: setup unit signoff

# one pytest worker a core (JOBS=2 on a shared machine)
JOBS ?= $(shell nproc)
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log || true; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Corner headers for decks run by hand (build/header, build/spice)
headers:
	for corner in tt slow fast; do benches/header.sh $$corner; done

# Bias and oscillator start-up after en, at each corner (design-time, about
# 20 minutes a corner; figures printed, runs in build/startup/)
startup: setup headers
	for corner in tt slow fast; do $(PYTHON) benches/startup.py $$corner || exit 1; done

# The model bench with mode B's band runs: Kvco at 6.2 GHz and the loop
# response at mode B's vmid and lock point, at each corner (design-time, about
# 6 minutes a corner; figures printed, runs in build/signoff/pesspll.sim.model/)
modes: setup
	for corner in tt slow fast; do MODEL_MODE_B=1 signoff sim signoff/pesspll.toml model --corner $$corner || exit 1; done

clean:
	rm -rf build
