# tb/Makefile - the logic's Icarus benches and Verilator lint.
#   make -C tb        runs every Icarus bench: each prints its cases, failures = N and BENCH PASS or
#                     BENCH FAIL; the target fails if any bench does not end in BENCH PASS.
#   make -C tb lint   Verilator's lint (-Wall, no waivers) of the dsm and of mango_ctrl, and docs/logic.md's
#                     register map against rtl/mango_ctrl_pkg.sv (rtl/regmap.py --check).
#   make -C tb logic-bench [BUILD=dir] [LB_CHAR=folder]
#                     the logic bench (row logic_bench): mango_ctrl Verilated in the C++ loop model; prints its
#                     cases and failures = N last, exits 0 when it ran (a failed case is a figure, not a crash).
#   make -C tb nearer-both [LB_CHAR=folder]
#                     the logic bench's R2-3 cases where the window test does not decide, alone (not in the row).
# Benches: tb_mango_dsm (the accumulator), tb_mango_ctrl_reset (mango_ctrl: no x or z after reset),
# tb_mango_ctrl_seq (mango_ctrl's sequencing against an ideal oscillator and divider), at CARRY_LATENCY 2
# (the chain's) and, as tb_mango_ctrl_seq_l1, at 1 (the restart's trim and the PFD's arming follow it).
BUILD ?= build
# the last line of a run is the bench's own (failures = N), not make's directory message
MAKEFLAGS += --no-print-directory
RTL   := ../rtl
PKG   := $(RTL)/mango_dsm_pkg.sv
DSM   := $(RTL)/mango_dsm.sv
# mango_ctrl: packages first, then the modules bottom-up.
CTRL_PKG := $(RTL)/mango_dsm_pkg.sv $(RTL)/mango_ctrl_pkg.sv
CTRL_SRC := $(RTL)/mango_sync.sv $(RTL)/mango_rst_sync.sv $(RTL)/mango_cdc_toggle.sv \
            $(RTL)/mango_cdc_gray.sv $(RTL)/mango_arbiter.sv $(RTL)/mango_release.sv \
            $(RTL)/mango_race.sv $(RTL)/mango_search.sv $(RTL)/mango_lockdet.sv \
            $(RTL)/mango_regs.sv $(RTL)/mango_seq.sv $(RTL)/mango_dsm.sv $(RTL)/mango_ctrl.sv

BENCHES := tb_mango_dsm tb_mango_ctrl_reset tb_mango_ctrl_seq tb_mango_ctrl_seq_l1

.PHONY: all run lint clean logic-bench lb-model nearer-both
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

$(BUILD)/tb_mango_ctrl_seq_l1.vvp: $(CTRL_PKG) tb_mango_ctrl_seq.sv $(CTRL_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_mango_ctrl_seq -Ptb_mango_ctrl_seq.CARRY_LATENCY=1 -o $@ $(CTRL_PKG) tb_mango_ctrl_seq.sv \
	  $(CTRL_SRC)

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
	verilator --lint-only -Wall -GCARRY_LATENCY=1 $(CTRL_PKG) $(CTRL_SRC) --top-module mango_ctrl
	verilator --lint-only -Wall -GCARRY_LATENCY=3 -GBIAS_SETTLE_CYC=10 -GHOLD_SETTLE_CYC=2 \
	  -GRACE_EDGES=16 -GRACE_SKEW_T=0 -GLOCK_WINDOW_CYC=16 -GLOCK_WINDOWS=2 \
	  $(CTRL_PKG) $(CTRL_SRC) --top-module mango_ctrl
	verilator --lint-only -Wall --timescale 1ps/1ps $(CTRL_PKG) $(CTRL_SRC) $(RTL)/mango_ctrl_cosim.sv \
	  --top-module mango_ctrl_cosim
	python3 $(RTL)/regmap.py --check

# ---- The logic bench ----
# Its characterisation: tests/cases/tt (a tt run of benches/characterise.py) when it is in the tree, else the
# model's stand-in folder (the bench says which). The model's objects are built by model/Makefile into
# $(BUILD)/logic_bench/model at that folder's carry latency; nothing is written into the source tree.
LB_CHAR ?= $(if $(wildcard ../tests/cases/tt/scalars.txt),../tests/cases/tt,../model/tests/standin)
LB      := $(abspath $(BUILD))/logic_bench
LB_LAT   = $(shell sed -n 's/^carry_latency_cycles *= *\([0-9]*\).*/\1/p' $(LB_CHAR)/scalars.txt)
LB_OBJ  := bench char lf loop plan ctrl_dsm ctrl_mango
LB_LIBS  = $(LB)/model/vl/ctrl_l$(LB_LAT).a $(LB)/model/vl/dsm_l$(LB_LAT).a $(LB)/model/vl/verilated.a
CXX     ?= g++

# The build's output goes to $(LB)/build.log (shown if it fails), so that the bench's lines alone reach stdout.
logic-bench: $(LB)/logic_bench
	@case "$(LB_CHAR)" in *tests/cases/*) python3 ../benches/characterise.py check $(LB_CHAR) >/dev/null || exit 1;; esac
	@$(LB)/logic_bench --char $(LB_CHAR) --icp-table ../model/icp_table.txt

# R2-3 where the window test does not decide (not in the row): make -C tb nearer-both [LB_CHAR=../tests/cases/ss]
nearer-both: $(LB)/logic_bench
	@$(LB)/logic_bench --char $(LB_CHAR) --icp-table ../model/icp_table.txt --nearer-both

lb-model:
	@test -n "$(LB_LAT)" || { echo "$(LB_CHAR)/scalars.txt: no carry_latency_cycles"; exit 2; }
	@mkdir -p $(LB)
	@$(MAKE) -C ../model B=$(LB)/model LATENCIES=$(LB_LAT) $(LB_OBJ:%=$(LB)/model/obj/%.o) $(LB_LIBS) \
	  > $(LB)/build.log 2>&1 || { cat $(LB)/build.log; exit 1; }

$(LB)/logic_bench.o: logic_bench.cpp $(wildcard ../model/src/*.hpp) | lb-model
	@$(CXX) -std=c++17 -O2 -Wall -Wextra -I../model/src -c $< -o $@

$(LB)/logic_bench: $(LB)/logic_bench.o lb-model
	@$(CXX) -o $@ $(LB)/logic_bench.o $(LB_OBJ:%=$(LB)/model/obj/%.o) $(LB_LIBS) -pthread

clean:
	rm -rf $(BUILD)
