# model/Makefile - the C++ event-driven loop model: the Verilated logic, the model, its tests.
# Tools of the machine only: g++ (C++17, no -march=native) and Verilator; nothing is fetched.
#   make -C model                 build build/mango_model
#   make -C model test            build and run the unit tests (build/model_test)
#   make -C model icp-table CHAR=../tests/cases/tt    regenerate icp_table.txt (the pump table, DR-6)
CXX       ?= g++
VERILATOR ?= verilator
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL       ?= ../rtl
B         ?= build
# extra Verilator options for mango_ctrl (e.g. -GRACE_SKEW_T=0 for a scratch build in another B)
CTRL_VFLAGS ?=
# carry latencies built (the characterisation's carry_latency_cycles picks one at run time); the tests need both,
# the logic bench builds its folder's one (make LATENCIES=1)
LATENCIES ?= 1 2
# mango_ctrl is Verilated when the logic's top is in the tree; until then the stand-in (mango_dsm alone)
MANGO_CTRL_SV := $(wildcard $(RTL)/mango_ctrl.sv)

# mango_ctrl's sources: the packages first, then every module but the d_cosim wrappers (*_cosim.sv)
CTRL_PKGS := $(RTL)/mango_dsm_pkg.sv $(filter-out $(RTL)/mango_dsm_pkg.sv,$(wildcard $(RTL)/*_pkg.sv))
CTRL_MODS := $(filter-out $(CTRL_PKGS) $(wildcard $(RTL)/*_cosim.sv),$(wildcard $(RTL)/*.sv))

OPT       := -O2
VLINC     := -I$(VROOT)/include -I$(VROOT)/include/vltstd
CXXFLAGS  := -std=c++17 $(OPT) -Wall -Wextra -Wno-unused-parameter -MMD -MP -Isrc -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
             $(foreach l,$(LATENCIES),-I$(B)/vl/dsm_l$(l)) \
             $(if $(MANGO_CTRL_SV),$(foreach l,$(LATENCIES),-I$(B)/vl/ctrl_l$(l)))
VLCXX     := -std=c++17 $(OPT) -w $(VLINC)

SRC       := bench.cpp char.cpp lf.cpp linear.cpp loop.cpp plan.cpp tasks.cpp ctrl_dsm.cpp \
             $(if $(MANGO_CTRL_SV),ctrl_mango.cpp,ctrl_mango_none.cpp)
OBJ       := $(addprefix $(B)/obj/,$(SRC:.cpp=.o))
VLIBS     := $(foreach l,$(LATENCIES),$(B)/vl/dsm_l$(l).a) \
             $(if $(MANGO_CTRL_SV),$(foreach l,$(LATENCIES),$(B)/vl/ctrl_l$(l).a)) $(B)/vl/verilated.a
VHDRS     := $(foreach l,$(LATENCIES),$(B)/vl/dsm_l$(l)/Vmango_dsm_l$(l).h) \
             $(if $(MANGO_CTRL_SV),$(foreach l,$(LATENCIES),$(B)/vl/ctrl_l$(l)/Vmango_ctrl_l$(l).h))

.PHONY: all lib test icp-table clean
.SECONDARY:

all: $(B)/mango_model

# what a program built on the model links (tb/logic_bench): the objects but main.o, and the archives
lib: $(OBJ) $(VLIBS)

$(B)/mango_model: $(B)/obj/main.o $(OBJ) $(VLIBS)
	$(CXX) -o $@ $^ -pthread

$(B)/model_test: $(B)/obj/model_test.o $(OBJ) $(VLIBS)
	$(CXX) -o $@ $^ -pthread

test: $(B)/model_test $(B)/mango_model
	$(B)/model_test $(B)

# the pump table from a tt characterisation (one table for every corner; the model loads no other)
icp-table: $(B)/mango_model
	@test -n "$(CHAR)" || { echo "make icp-table CHAR=<tt characterisation folder>"; exit 2; }
	$(B)/mango_model --char $(CHAR) icp_table > icp_table.txt.new && mv icp_table.txt.new icp_table.txt

$(B)/obj/%.o: src/%.cpp $(VHDRS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(B)/obj/model_test.o: tests/model_test.cpp $(VHDRS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

# --- Verilated logic: one folder and one archive a model and latency ---
define vlmodel
$(B)/vl/dsm_l$(1)/Vmango_dsm_l$(1).h: $(RTL)/mango_dsm_pkg.sv $(RTL)/mango_dsm.sv
	mkdir -p $(B)/vl/dsm_l$(1) && $(VERILATOR) --cc -O3 --prefix Vmango_dsm_l$(1) -GCARRY_LATENCY=$(1) -Mdir $(B)/vl/dsm_l$(1) \
	  --top-module mango_dsm $$^
$(B)/vl/dsm_l$(1).a: $(B)/vl/dsm_l$(1)/Vmango_dsm_l$(1).h
	cd $(B)/vl/dsm_l$(1) && rm -f *.o && for f in V*.cpp; do $(CXX) $(VLCXX) -c $$$$f -o $$$${f%.cpp}.o || exit 1; done \
	  && ar rcs ../dsm_l$(1).a *.o
$(B)/vl/ctrl_l$(1)/Vmango_ctrl_l$(1).h: $(wildcard $(RTL)/*.sv) mango_ctrl.vlt
	mkdir -p $(B)/vl/ctrl_l$(1) && $(VERILATOR) --cc -O3 --prefix Vmango_ctrl_l$(1) -GCARRY_LATENCY=$(1) $(CTRL_VFLAGS) -Mdir $(B)/vl/ctrl_l$(1) \
	  --top-module mango_ctrl mango_ctrl.vlt $(CTRL_PKGS) $(CTRL_MODS)
$(B)/vl/ctrl_l$(1).a: $(B)/vl/ctrl_l$(1)/Vmango_ctrl_l$(1).h
	cd $(B)/vl/ctrl_l$(1) && rm -f *.o && for f in V*.cpp; do $(CXX) $(VLCXX) -c $$$$f -o $$$${f%.cpp}.o || exit 1; done \
	  && ar rcs ../ctrl_l$(1).a *.o
endef
$(foreach l,$(LATENCIES),$(eval $(call vlmodel,$(l))))

$(B)/vl/verilated.a:
	@mkdir -p $(B)/vl/rt
	$(CXX) $(VLCXX) -c $(VROOT)/include/verilated.cpp -o $(B)/vl/rt/verilated.o
	$(CXX) $(VLCXX) -c $(VROOT)/include/verilated_threads.cpp -o $(B)/vl/rt/verilated_threads.o
	ar rcs $@ $(B)/vl/rt/verilated.o $(B)/vl/rt/verilated_threads.o

clean:
	rm -rf $(B)

-include $(wildcard $(B)/obj/*.d)
