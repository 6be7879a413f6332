# ============================================================================
# model.mk
# Verilated logic, link model, logic bench and their tests
# ============================================================================

model_saved_goal := $(.DEFAULT_GOAL)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

SEED           ?= 1
VERILATOR      ?= verilator
MODEL_RTL      := $(sort $(wildcard rtl/*.sv))
MODEL_VDIR     := build/verilated
MODEL_VROOT    := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_VLIBS    := $(MODEL_VDIR)/Vglowtap_ctrl__ALL.a $(MODEL_VDIR)/libverilated.a
MODEL_CXXFLAGS := $(CPP_CXXFLAGS) -isystem $(MODEL_VDIR) -isystem $(MODEL_VROOT)/include \
                  -isystem $(MODEL_VROOT)/include/vltstd

MODEL_CORE_SRC := model/tap_table.cpp model/blocks.cpp model/link.cpp model/plant.cpp
MODEL_CORE_OBJ := $(MODEL_CORE_SRC:%.cpp=$(CPP_BUILD)/%.o)
MODEL_HARNESS  := $(CPP_BUILD)/model/harness.o
MODEL_BIN      := $(CPP_BIN)/glowtap_model
LOGIC_BIN      := $(CPP_BIN)/logic_bench
MODEL_TEST     := build/tests/model_test

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: model model-build logic model-unit

model-build: $(MODEL_BIN) $(LOGIC_BIN)

model: model-build gds
	CHANNEL=$(CHANNEL) MODEL_SEED=$(SEED) signoff sim $(CONFIG) model --corner $(CORNER)

logic: model-build
	signoff sim $(CONFIG) logic

unit: model-unit

# the benches of signoff/glowtap.toml run these binaries
cpp: model-build

model-unit: $(MODEL_TEST)
	$(MODEL_TEST) $(CPP_CASES)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Verilator builds its own objects with its default flags (no -march)
$(MODEL_VLIBS) &: $(MODEL_RTL)
	@mkdir -p $(MODEL_VDIR)
	$(VERILATOR) --cc --build -j 1 --top-module glowtap_ctrl -Mdir $(MODEL_VDIR) \
	    -CFLAGS "-std=c++17 -O2" $(MODEL_RTL) > $(MODEL_VDIR)/build.log \
	    || { cat $(MODEL_VDIR)/build.log; exit 1; }

$(MODEL_HARNESS) $(CPP_BUILD)/model/link_model.o $(CPP_BUILD)/model/logic_bench.o: $(MODEL_VLIBS)

$(CPP_BUILD)/model/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_BIN): $(CPP_BUILD)/model/link_model.o $(MODEL_HARNESS) $(MODEL_CORE_OBJ) $(CPP_LIBRARY) $(MODEL_VLIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -pthread -o $@

$(LOGIC_BIN): $(CPP_BUILD)/model/logic_bench.o $(MODEL_HARNESS) $(MODEL_CORE_OBJ) $(CPP_LIBRARY) $(MODEL_VLIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -pthread -o $@

$(MODEL_TEST): $(CPP_BUILD)/model/tests/model_test.o $(MODEL_CORE_OBJ) $(CPP_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -o $@

-include $(MODEL_CORE_OBJ:.o=.d) $(MODEL_HARNESS:.o=.d) $(CPP_BUILD)/model/link_model.d \
         $(CPP_BUILD)/model/logic_bench.d $(CPP_BUILD)/model/tests/model_test.d

.DEFAULT_GOAL := $(model_saved_goal)
