# ============================================================================
# trim.mk
# Trim search around the Verilated logic, duty and offset benches
# ============================================================================

trim_saved_goal := $(.DEFAULT_GOAL)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TRIM_VERILATOR := verilator
TRIM_RTL       := $(sort $(wildcard rtl/*.sv))
TRIM_VDIR      := build/trim/verilated
TRIM_VROOT     := $(shell $(TRIM_VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
TRIM_VLIBS     := $(TRIM_VDIR)/Vglowtap_ctrl__ALL.a $(TRIM_VDIR)/libverilated.a
TRIM_CXXFLAGS  := $(CPP_CXXFLAGS) -isystem $(TRIM_VDIR) -isystem $(TRIM_VROOT)/include \
                  -isystem $(TRIM_VROOT)/include/vltstd
TRIM_OBJ       := $(CPP_BUILD)/trim/plant.o $(CPP_BUILD)/trim/bringup.o $(CPP_BUILD)/trim/threshold.o
TRIM_BIN       := $(CPP_BIN)/trim_search $(CPP_BIN)/decision_threshold
TRIM_TEST      := build/tests/trim_test

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: trim trim-unit duty duty-drift offset

trim: $(TRIM_BIN)

cpp: $(TRIM_BIN)

unit: trim-unit

trim-unit: $(TRIM_TEST)
	$(TRIM_TEST) $(CPP_CASES)

# Typical corner, without mismatch unless SAMPLES is given (make offset
# SAMPLES=8 JOBS=2). signoff sim takes a sample count of 0 or at least 2,
# and the nominal run needs the bench duties named.
TRIM_SAMPLES := $(if $(SAMPLES),$(SAMPLES),0)
TRIM_JOBS    := $(if $(JOBS),-j $(JOBS))

duty: cpp gds
	signoff sim $(TRIM_JOBS) $(CONFIG) duty --corner typical --samples $(TRIM_SAMPLES) --at duty=45,55

duty-drift: cpp gds
	signoff sim $(CONFIG) dutydrift --corner cold

offset: cpp gds
	signoff sim $(TRIM_JOBS) $(CONFIG) offset --corner typical --samples $(TRIM_SAMPLES)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Verilator builds its own objects with its default flags (no -march)
$(TRIM_VLIBS) &: $(TRIM_RTL)
	@command -v $(TRIM_VERILATOR) >/dev/null 2>&1 || { echo "trim: $(TRIM_VERILATOR) not found" >&2; exit 1; }
	@mkdir -p $(TRIM_VDIR)
	$(TRIM_VERILATOR) --cc --build -j 1 --top-module glowtap_ctrl -Mdir $(TRIM_VDIR) \
	    -CFLAGS "-std=c++17 -O2" $(TRIM_RTL) > $(TRIM_VDIR)/build.log \
	    || { cat $(TRIM_VDIR)/build.log; exit 1; }

$(CPP_BUILD)/trim/%.o: trim/%.cpp $(TRIM_VLIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(TRIM_CXXFLAGS) -MMD -MP -c $< -o $@

$(CPP_BIN)/trim_search: $(CPP_BUILD)/trim/trim_search.o $(TRIM_OBJ) $(CPP_LIBRARY) $(TRIM_VLIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -pthread -o $@

$(CPP_BIN)/decision_threshold: $(CPP_BUILD)/trim/decision_threshold.o $(CPP_BUILD)/trim/threshold.o $(CPP_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -o $@

$(TRIM_TEST): $(CPP_BUILD)/trim/tests/trim_test.o $(TRIM_OBJ) $(CPP_LIBRARY) $(TRIM_VLIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -pthread -o $@

-include $(TRIM_OBJ:.o=.d) $(CPP_BUILD)/trim/trim_search.d $(CPP_BUILD)/trim/decision_threshold.d \
         $(CPP_BUILD)/trim/tests/trim_test.d

.DEFAULT_GOAL := $(trim_saved_goal)
