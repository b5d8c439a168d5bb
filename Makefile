# DQ slice build, tests and sign-off

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MEASURE_SRC := $(wildcard measure/*.cpp)
MEASURE_HDR := $(wildcard measure/*.hpp)
TEST_HDR := $(wildcard tests/*.hpp)
TOOLS := $(patsubst tools/%.cpp,build/bin/%,$(wildcard tools/*.cpp))
TESTS := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/dqslice.toml

# targets that the logic and the model add
BUILD_EXTRA :=
LAYOUTS := build/layout/interp.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout test lane blocks sweep flow training-crossings zq-temperature pin-figures trim-tables signoff check pending plots clean

all: build

include rtl/rtl.mk
include model/model.mk

build: $(TOOLS) $(TESTS) $(BUILD_EXTRA) $(LAYOUTS)

build/bin/%: tools/%.cpp $(MEASURE_SRC) $(MEASURE_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE_SRC) $< -o $@

build/tests/test_%: tests/test_%.cpp $(MEASURE_SRC) $(MEASURE_HDR) $(TEST_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure $(MEASURE_SRC) $< -o $@

# interpolator layout from its Magic script
build/layout/interp.gds: layout/interp.tcl
	@mkdir -p $(dir $@)
	@echo "drawing the interpolator, log in build/layout/magic.log"
	@rm -f $@
	cd $(dir $@) && $(MAGIC) ../../$< < /dev/null > magic.log 2>&1
	@test -s $@ || { grep -i error $(dir $@)magic.log; echo "no $@ written"; exit 1; }

# redraw the layout whatever the file dates say
layout:
	rm -f $(LAYOUTS)
	$(MAKE) $(LAYOUTS)

# unit tests and the channel check
test: build
	bash tests/run

# one corner of one bench while working
lane: build
	signoff sim $(CONFIG) lane --corner tt

blocks: build
	signoff sim $(CONFIG) blocks --corner tt

sweep: build
	signoff sim $(CONFIG) sweep --corner tt

# logic through the stock OpenROAD flow, then its routed layout plot
flow:
	bash flow/run.sh
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" doc/plots/flow_routed.py

# blocks bench at two fast hot crossings, one after the other, with a record of its figures
training-crossings: build
	python3 tb/training_crossings.py

# ZQ code held and updated across the temperature range, on transistors
zq-temperature:
	python3 tb/zq_temperature.py

# pin levels, capacitance, standing currents and strobe power for the datasheet, one corner after another
pin-figures: build
	for corner in tt ss ff; do signoff sim $(CONFIG) pin --corner $$corner || exit 1; done

# full and composed slicer trim tables at tt, ss and ff, with a record of their differences
trim-tables: build
	python3 tb/trim_tables.py

# whole sign-off of every configuration, then the open items
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

plots: build
	bash doc/plots/make_plots

clean:
	rm -rf build
