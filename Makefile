# DQ slice build, tests and sign-off

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_SRC := $(wildcard model/*.cpp)
TOOLS := $(patsubst tools/%.cpp,build/bin/%,$(wildcard tools/*.cpp))
TESTS := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
CONFIG := signoff/dqslice.toml

.PHONY: all build test lane blocks signoff check pending plots clean

all: build

build: $(TOOLS) $(TESTS)

build/bin/%: tools/%.cpp $(MODEL_SRC) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_SRC) $< -o $@

build/tests/%: tests/%.cpp $(MODEL_SRC) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_SRC) $< -o $@

# unit tests and the channel check
test: build
	bash tests/run

# one corner of one bench while working
lane: build
	signoff sim $(CONFIG) lane --corner tt

blocks: build
	signoff sim $(CONFIG) blocks --corner tt

# whole sign-off, then the open items
signoff: build
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

plots: build
	bash doc/plots/make_plots

clean:
	rm -rf build
