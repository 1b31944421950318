# mango-synth: benches, the loop, the model and sign-off. Every simulation runs through `signoff sim`, which gives
# the corner's models, temperature and supply ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST).
CORNER  ?= tt
BLOCK   ?= vco
CHANNEL ?= 2441.7
CONFIG  := signoff/mango.toml
CHAR    ?= tests/cases/tt

.PHONY: bench loop loop-transistor dtc-whole model model-test logic dsm test clean

# One bench at one corner, nominal devices: make bench BLOCK=dtc CORNER=ss (BLOCK is a bench of signoff/mango.toml:
# vco mmd dtc pfdcp loop model logic). Add SAMPLES=24 for the mismatch samples of the rows that have them.
SAMPLES ?= 0
bench:
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) --samples $(SAMPLES)

# The loop at one corner in the specification's two-run form (settle run, ten-cycle runs, the model's step).
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0

# The first form, outside CI: the whole transistor deck run to lock at 2441.7 MHz (about 75 minutes a corner).
loop-transistor:
	LOOP_FORM=transistor signoff sim signoff/outside-ci.toml loop --corner $(CORNER) --samples 0 --out build/signoff/loop-transistor-$(CORNER)

# Outside CI: the DTC's 256 codes measured one by one (with the fitted curve beside them: docs/notes/76).
dtc-whole:
	DTC_WHOLE=1 signoff sim signoff/outside-ci.toml dtc --corner $(CORNER) --samples 0 --out build/signoff/dtc-whole-$(CORNER)

# The C++ model at one channel, DTC on and off, on the committed tt characterisation (tests/cases/tt).
model:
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

# The project's test: the Icarus benches and the model's unit tests, then sign-off. Only SIGNOFF PASS is signed
# off; SIGNOFF OPEN (every miss on signoff/pending) lets CI pass, SIGNOFF FAIL or ERROR fails it.
test: dsm model-test
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@last=$$(tail -n 1 build/signoff.log); case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make test: $$last" ;; \
	  *) echo "make test: sign-off did not pass or stay open: $$last"; exit 1 ;; esac

clean:
	rm -rf build model/build tb/build
