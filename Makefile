# mango-synth: benches, the loop, the model and sign-off. Every simulation runs through `signoff sim`, which gives
# the corner's models, temperature and supply ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST).
CORNER  ?= tt
BLOCK   ?= vco
CHANNEL ?= 2441.7
CONFIG  := signoff/mango.toml
CHAR    ?= tests/cases/tt

.PHONY: setup ci-cost bench loop loop-transistor dtc-whole model model-test logic dsm lint test clean

# What the project uses, installed where missing (.ci/run calls this): Debian's make, git, python3, g++ (the
# model and the accumulator's Verilator builds); Python's matplotlib and numpy (plots, the step's fit). The
# machine's EDA tools (ngspice and its shared library, iverilog, verilator, signoff) and the kit under $(PDK_ROOT) are checked, not
# installed: a missing one fails here, plainly.
PDK_ROOT ?= /opt/pdk
setup:
	@need=""; for p in make:make git:git python3:python3 g++:g++; do \
	  command -v $${p%%:*} >/dev/null 2>&1 || need="$$need $${p##*:}"; done; \
	if [ -n "$$need" ]; then apt-get update -q && apt-get install -y -q $$need; fi
	@python3 -c 'import matplotlib, numpy' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	@for t in ngspice iverilog vvp verilator signoff; do \
	  command -v $$t >/dev/null 2>&1 || { echo "setup: $$t is not on PATH"; exit 1; }; done
	@python3 -c 'import ctypes; ctypes.CDLL("libngspice.so")' 2>/dev/null || \
	  { echo "setup: libngspice.so (ngspice's shared library, benches/forkrun.py) is not found"; exit 1; }
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under $(PDK_ROOT)"; exit 1; }
	@echo "setup: the tools and the kit are here"

# One bench at one corner, nominal devices: make bench BLOCK=dtc CORNER=ss (BLOCK is a bench of signoff/mango.toml:
# vco mmd dtc pfdcp loop model logic). Add SAMPLES=24 for the mismatch samples of the rows that have them. The window
# bench: make bench CONFIG=signoff/window.toml BLOCK=window CORNER=ss_pbcs_cold (any corner of signoff/crossed.toml).
SAMPLES ?= 0
bench:
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) --samples $(SAMPLES)

# The loop at one corner in the specification's two-run form (settle run, ten-cycle runs, the model's step).
# It prints every 30 s each running deck's simulated time against its total (benches/progress.py). About
# 40-50 minutes a corner on 8 cores (docs/ci-cost.md).
loop:
	@python3 benches/progress.py build/signoff/loop-$(CORNER) & pid=$$!; \
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 --out build/signoff/loop-$(CORNER); rc=$$?; \
	kill $$pid 2>/dev/null; exit $$rc

# The first form, outside CI: the whole transistor deck run to lock at 2441.7 MHz (about 75 minutes a corner).
loop-transistor:
	LOOP_FORM=transistor signoff sim signoff/outside-ci.toml loop --corner $(CORNER) --samples 0 --out build/signoff/loop-transistor-$(CORNER)

# Outside CI: the DTC's 256 codes measured one by one (with the fitted curve beside them: docs/notes/76).
dtc-whole:
	DTC_WHOLE=1 signoff sim signoff/outside-ci.toml dtc --corner $(CORNER) --samples 0 --out build/signoff/dtc-whole-$(CORNER)

# The C++ model at one channel, DTC on and off, on the committed tt characterisation (tests/cases/tt).
model:
	@python3 benches/characterise.py check $(CHAR) >/dev/null
	$(MAKE) -s -C model
	model/build/mango_model --char $(CHAR) --icp-table model/icp_table.txt run --channel $(CHANNEL)

# The model's unit tests against closed forms.
model-test:
	$(MAKE) -s -C model test

# The logic's benches: Icarus (dsm, reset, sequence) and the logic bench on the C++ model.
logic:
	$(MAKE) -C tb
	$(MAKE) -s -C tb logic-bench

# The accumulator's and the controller's Icarus benches.
dsm:
	$(MAKE) -C tb

# Verilator's lint (-Wall) of the logic: the dsm and mango_ctrl at several parameter sets and their cosim wrappers
# (tb/Makefile lint: no waivers, -Wall passes clean), and docs/logic.md's register map against the package. Any
# warning fails it.
lint:
	$(MAKE) -s -C tb lint

# The project's test: the lint, the Icarus benches and the model's unit tests (one process, beside sign-off; their
# output in build/checks.log, printed at the end), and sign-off of both configurations: the band search's window at
# every corner and crossing (signoff/window.toml, a few minutes), then every row of the specification
# (signoff/mango.toml). Only SIGNOFF PASS of both is signed off; SIGNOFF OPEN (every miss on signoff/pending) lets
# CI pass; SIGNOFF FAIL or ERROR of either, or a failed lint, Icarus bench or unit test, fails it.
WINDOW_CONFIG := signoff/window.toml
test:
	@mkdir -p build; \
	( $(MAKE) --no-print-directory lint dsm model-test > build/checks.log 2>&1; echo $$? > build/checks.rc ) & \
	checks=$$!; \
	signoff run $(WINDOW_CONFIG) 2>&1 | tee build/signoff-window.log; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	wait $$checks; \
	echo "== make lint dsm model-test (build/checks.log)"; cat build/checks.log; \
	rc=0; [ "$$(cat build/checks.rc 2>/dev/null)" = 0 ] || { echo "make test: make lint dsm model-test failed"; rc=1; }; \
	for log in build/signoff-window.log build/signoff.log; do last=$$(tail -n 1 $$log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make test: $$last" ;; \
	    *) echo "make test: sign-off did not pass or stay open: $$last"; rc=1 ;; esac; done; exit $$rc

# docs/ci-cost.md from sign-off run folders, the CI run's first (the one the README names), then runs of single
# benches for what it did not finish: make ci-cost NAME="..." RUN="build/signoff/mango build/signoff/..."
RUN ?= build/signoff/mango+build/signoff/window
ci-cost:
	python3 docs/ci_cost.py "$(NAME)" $(RUN) > docs/ci-cost.md

clean:
	rm -rf build model/build tb/build
