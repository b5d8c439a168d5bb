# Logic: synthesis and the reset test

RTL_MODULES := sky130_fd_sc_hd__dlclkp_4 sync2 prbs31_gen prbs31_chk tx_gear rx_fifo rx_gear eyescan bringup zq_update regs dq_logic
RTL_SRC := $(patsubst %,rtl/%.sv,$(RTL_MODULES))
RTL_INC := rtl/prbs31_offsets.svh
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VERILATOR ?= verilator

BUILD_EXTRA += build/rtl/synth_stat.txt build/rtl/lint.ok

.PHONY: synth reset-test rtl-lint rtl-test

# synthesis for sky130hd
build/rtl/synth_stat.txt: rtl/synth.ys $(RTL_SRC) $(RTL_INC)
	@mkdir -p build/rtl
	@echo "yosys: synthesising dq_logic for sky130hd"
	@sed -e 's#{LIBERTY}#$(RTL_LIBERTY)#g' -e 's#{REPORT}#$@.tmp#' \
	  -e 's#{NETLIST}#build/rtl/dq_logic_synth.v#' rtl/synth.ys > build/rtl/synth.ys
	@yosys -q -l build/rtl/synth.log -s build/rtl/synth.ys > /dev/null || \
	  { grep -i -E "error" build/rtl/synth.log | head -20; exit 1; }
	@mv $@.tmp $@

synth: build/rtl/synth_stat.txt
	@awk '/ cells$$/ { print "logic_cells = " $$1; exit }' $<

# lint with every warning on
build/rtl/lint.ok: $(RTL_SRC) $(RTL_INC)
	@mkdir -p build/rtl
	@echo "verilator: lint of dq_logic"
	@$(VERILATOR) --lint-only -Wall -Irtl --top-module dq_logic $(RTL_SRC)
	@touch $@

rtl-lint: build/rtl/lint.ok

# every output known after reset
build/rtl/reset_test.vvp: tb/reset_test.sv tb/dq_logic_dut.svh $(RTL_SRC) $(RTL_INC)
	@mkdir -p build/rtl
	@bash tb/compile reset_test $@ tb/reset_test.sv

reset-test: build/rtl/reset_test.vvp
	@vvp -n $< | tee build/rtl/reset_test.log
	@grep -q '^unknown_outputs = 0$$' build/rtl/reset_test.log

# unit benches of the logic
rtl-test: build/rtl/lint.ok
	@bash tb/run_benches
