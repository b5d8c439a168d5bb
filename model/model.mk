# Link model around the Verilated logic

VERILATOR ?= verilator
VERILATOR_INCLUDE := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)/include
VERILATED := build/verilated
VERILATED_LIB := $(VERILATED)/libVdq_logic.a

MODEL_SRC := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_HDR := $(wildcard model/*.hpp)
MODEL_OBJ := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SRC))
MODEL_CXXFLAGS := $(CXXFLAGS) -Imeasure -Imodel -isystem $(VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
MODEL_LIBS := $(VERILATED_LIB) $(VERILATED)/libverilated.a -pthread
MODEL_TESTS := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_model_*.cpp))

BUILD_EXTRA += build/bin/dqmodel build/bin/logic_bench $(MODEL_TESTS)

# Verilate the logic, two compile jobs at most
$(VERILATED_LIB): $(RTL_SRC) $(RTL_INC)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 2 -O3 --MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
	  --top-module dq_logic -Irtl -Wno-fatal -Mdir $(VERILATED) $(RTL_SRC)

# Static pattern rules take precedence over the plain test rule, and make builds
# objects that are named here even when none exists yet.
$(MODEL_OBJ): build/model/%.o: model/%.cpp $(MODEL_HDR) $(MEASURE_HDR) $(VERILATED_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/bin/dqmodel: model/main.cpp $(MODEL_OBJ) $(MEASURE_SRC) $(MEASURE_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) $(MEASURE_SRC) $(MODEL_OBJ) $< $(MODEL_LIBS) -o $@

build/bin/logic_bench: tb/logic_bench.cpp $(MODEL_OBJ) $(MEASURE_SRC) $(MEASURE_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) $(MEASURE_SRC) $(MODEL_OBJ) $< $(MODEL_LIBS) -o $@

$(MODEL_TESTS): build/tests/test_model_%: tests/test_model_%.cpp $(MODEL_OBJ) $(MEASURE_SRC) $(MEASURE_HDR) $(TEST_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) $(MEASURE_SRC) $(MODEL_OBJ) $< $(MODEL_LIBS) -o $@

# the model and its bench alone
.PHONY: model logic-bench
model: build/bin/dqmodel build/bin/logic_bench $(MODEL_TESTS)

logic-bench: build/bin/logic_bench
	bash tb/logic_bench.sh
