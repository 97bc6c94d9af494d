BUILD     := build
IVERILOG  := iverilog -g2012 -Wall
VERILATOR := verilator --binary --timing --quiet -Wno-ZERODLY -j 2

RTL := rtl/petal_cal.sv

.PHONY: rtl logic-test

# CALIBRATION LOGIC FOR D_COSIM
rtl: $(BUILD)/rtl/petal_cal.vvp

$(BUILD)/rtl/petal_cal.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL)

# LOGIC TESTBENCHES
LOGIC_TESTS := $(BUILD)/logic/petal_cal_tb.vvp $(BUILD)/logic/petal_cal_reset_tb.vvp $(BUILD)/logic/verilator/petal_cal_tb

logic-test: $(LOGIC_TESTS)
	vvp -n $(BUILD)/logic/petal_cal_tb.vvp
	vvp -n $(BUILD)/logic/petal_cal_reset_tb.vvp
	$(BUILD)/logic/verilator/petal_cal_tb

$(BUILD)/logic/%.vvp: tests/logic/%.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(BUILD)/logic/verilator/petal_cal_tb: tests/logic/petal_cal_tb.sv $(RTL)
	$(VERILATOR) --top-module petal_cal_tb -Mdir $(@D) -o petal_cal_tb $^
