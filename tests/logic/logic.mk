LOGIC_WRAPPER := rtl/cavquad_cosim.sv
LOGIC_RTL     := $(filter-out $(LOGIC_WRAPPER), $(wildcard rtl/*.sv))
LOGIC_BUILD ?= build/logic

.PHONY: logic-sim logic-lint logic-synth logic-cosim

# the bench takes its warm starts from the model's fit, which benches/logic.py reads
logic-sim: $(LOGIC_RTL) $(LOGIC_WRAPPER) tests/logic/tb_logic.sv model/cavquad_model.sv tests/cases/model_fit_tt.txt
	mkdir -p $(LOGIC_BUILD)
	SIGNOFF_DIR=$(LOGIC_BUILD) python3 benches/logic.py --only bench

logic-lint: $(LOGIC_RTL) $(LOGIC_WRAPPER)
	verilator --lint-only -Wall --top-module cavquad_logic $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module cavquad_cosim $(LOGIC_WRAPPER) $(LOGIC_RTL)

logic-synth: $(LOGIC_RTL)
	yosys -q -p "read_slang rtl/*.sv; synth -top cavquad_logic; stat"

# warm start of the transistor loop run
logic-cosim: $(LOGIC_RTL) $(LOGIC_WRAPPER)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s cavquad_cosim -o $(LOGIC_BUILD)/logic_cosim.vvp \
	  -Pcavquad_cosim.WARM=1 -Pcavquad_cosim.GEAR0=1 -Pcavquad_cosim.DWELL=15 \
	  -Pcavquad_cosim.BAND0=12 -Pcavquad_cosim.DAC0=1032 $(LOGIC_WRAPPER) $(LOGIC_RTL)
	cp benches/blocks/logic_cosim_tb.sp tools/spiceinit $(LOGIC_BUILD)/
	cd $(LOGIC_BUILD) && mv spiceinit .spiceinit && ngspice -b logic_cosim_tb.sp > logic_cosim_tb.log 2>&1
	grep -q "logic_cosim: PASS" $(LOGIC_BUILD)/logic_cosim_tb.log
