# tb/Makefile - the logic's Icarus benches and Verilator lint.
#   make -C tb        runs every Icarus bench: each prints its cases, failures = N and BENCH PASS or
#                     BENCH FAIL; the target fails if any bench does not end in BENCH PASS.
#   make -C tb lint   Verilator's lint (-Wall) of the dsm and of mango_ctrl.
# Benches: tb_mango_dsm (the accumulator), tb_mango_ctrl_reset (mango_ctrl: no x or z after reset),
# tb_mango_ctrl_seq (mango_ctrl's sequencing against an ideal oscillator and divider).
BUILD ?= build
RTL   := ../rtl
PKG   := $(RTL)/mango_dsm_pkg.sv
DSM   := $(RTL)/mango_dsm.sv
# mango_ctrl: packages first, then the modules bottom-up.
CTRL_PKG := $(RTL)/mango_dsm_pkg.sv $(RTL)/mango_ctrl_pkg.sv
CTRL_SRC := $(RTL)/mango_sync.sv $(RTL)/mango_rst_sync.sv $(RTL)/mango_cdc_toggle.sv \
            $(RTL)/mango_cdc_gray.sv $(RTL)/mango_arbiter.sv $(RTL)/mango_release.sv \
            $(RTL)/mango_race.sv $(RTL)/mango_search.sv $(RTL)/mango_lockdet.sv \
            $(RTL)/mango_regs.sv $(RTL)/mango_seq.sv $(RTL)/mango_dsm.sv $(RTL)/mango_ctrl.sv

BENCHES := tb_mango_dsm tb_mango_ctrl_reset tb_mango_ctrl_seq

.PHONY: all run lint clean
all: run

# The packages first (the benches import them), then the bench, whose timescale the RTL inherits.
$(BUILD)/tb_mango_dsm.vvp: $(PKG) tb_mango_dsm.sv $(DSM)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_mango_dsm -o $@ $(PKG) tb_mango_dsm.sv $(DSM)

$(BUILD)/tb_mango_ctrl_reset.vvp: $(CTRL_PKG) tb_mango_ctrl_reset.sv $(CTRL_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_mango_ctrl_reset -o $@ $(CTRL_PKG) tb_mango_ctrl_reset.sv $(CTRL_SRC)

# Each bench's log ends in BENCH PASS or BENCH FAIL; all run before the verdict.
$(BUILD)/tb_mango_ctrl_seq.vvp: $(CTRL_PKG) tb_mango_ctrl_seq.sv $(CTRL_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_mango_ctrl_seq -o $@ $(CTRL_PKG) tb_mango_ctrl_seq.sv $(CTRL_SRC)

run: $(BENCHES:%=$(BUILD)/%.vvp)
	@status=0; for b in $(BENCHES); do \
	  echo "== $$b"; \
	  vvp -n $(BUILD)/$$b.vvp | tee $(BUILD)/$$b.log; \
	  tail -n 1 $(BUILD)/$$b.log | grep -qx "BENCH PASS" || status=1; \
	done; exit $$status

# The dsm alone, then with its cosim wrapper (the only file with a timescale: --timescale gives
# the others the same, as build() in benches/dsm_cosim.py does); then mango_ctrl, at its default
# parameters and at CARRY_LATENCY 3 with short timings, and its cosim wrapper.
lint:
	verilator --lint-only -Wall $(PKG) $(DSM) --top-module mango_dsm
	verilator --lint-only -Wall -GCARRY_LATENCY=3 $(PKG) $(DSM) --top-module mango_dsm
	verilator --lint-only -Wall --timescale 1ps/1ps $(PKG) $(RTL)/mango_dsm_cosim.sv $(DSM) --top-module mango_dsm_cosim
	verilator --lint-only -Wall $(CTRL_PKG) $(CTRL_SRC) --top-module mango_ctrl
	verilator --lint-only -Wall -GCARRY_LATENCY=3 -GBIAS_SETTLE_CYC=10 -GHOLD_SETTLE_CYC=2 \
	  -GRACE_EDGES=16 -GRACE_SKEW_T=0 -GLOCK_WINDOW_CYC=16 -GLOCK_WINDOWS=2 \
	  $(CTRL_PKG) $(CTRL_SRC) --top-module mango_ctrl
	verilator --lint-only -Wall --timescale 1ps/1ps $(CTRL_PKG) $(CTRL_SRC) $(RTL)/mango_ctrl_cosim.sv \
	  --top-module mango_ctrl_cosim

clean:
	rm -rf $(BUILD)
