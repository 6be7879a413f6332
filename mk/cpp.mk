# ============================================================================
# cpp.mk
# Measurement library, bench tools and their unit tests
# ============================================================================

cpp_saved_goal := $(.DEFAULT_GOAL)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CXX           ?= g++
CPP_CXXFLAGS  := -std=c++17 -O2 -Wall
CPP_BUILD     := build/obj
CPP_BIN       := build/bin
CPP_LIBRARY   := build/lib/libmeasure.a
CPP_TEST      := build/tests/measure_test
CPP_CASES     := tests/cases

CPP_LIB_SRC   := $(wildcard cpp/measure/*.cpp)
CPP_TOOL_SRC  := $(wildcard cpp/tools/*.cpp)
CPP_TEST_SRC  := $(wildcard cpp/tests/*.cpp)
CPP_PRESET    := $(wildcard cpp/preset/preset.cpp)

CPP_LIB_OBJ   := $(CPP_LIB_SRC:%.cpp=$(CPP_BUILD)/%.o)
CPP_TEST_OBJ  := $(CPP_TEST_SRC:%.cpp=$(CPP_BUILD)/%.o)
CPP_TOOL_OBJ  := $(CPP_TOOL_SRC:%.cpp=$(CPP_BUILD)/%.o) $(CPP_PRESET:%.cpp=$(CPP_BUILD)/%.o)
CPP_TOOLS     := $(CPP_TOOL_SRC:cpp/tools/%.cpp=$(CPP_BIN)/%) \
                 $(CPP_PRESET:cpp/preset/preset.cpp=$(CPP_BIN)/preset)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: cpp unit

cpp: $(CPP_TOOLS)

unit: $(CPP_TEST)
	$(CPP_TEST) $(CPP_CASES)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

$(CPP_BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) -MMD -MP -c $< -o $@

$(CPP_LIBRARY): $(CPP_LIB_OBJ)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(CPP_BIN)/%: $(CPP_BUILD)/cpp/tools/%.o $(CPP_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -o $@

$(CPP_BIN)/preset: $(CPP_BUILD)/cpp/preset/preset.o $(CPP_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -o $@

$(CPP_TEST): $(CPP_TEST_OBJ) $(CPP_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CPP_CXXFLAGS) $^ -o $@

# Tool objects are kept, not removed as intermediates
.SECONDARY: $(CPP_TOOL_OBJ)

-include $(CPP_LIB_OBJ:.o=.d) $(CPP_TEST_OBJ:.o=.d) $(CPP_TOOL_OBJ:.o=.d)

.DEFAULT_GOAL := $(cpp_saved_goal)
