RTL   := $(wildcard ../rtl/atc_*.sv)
BUILD ?= ../build/tb
PYTHON ?= python3
PLANTS ?= ss tt ff
IVERILOG := iverilog -g2012 -Wall
VVP   := vvp -n

UNITS := decode modctl filter regs seq hop standin settle ctrl bandsearch gainnorm lockdet watchdog pairing

.PHONY: test lint synth clean logic reset $(UNITS)

test: $(UNITS) reset

$(BUILD):
	mkdir -p $@

$(BUILD)/%.vvp: %_tb.sv bus_tasks.svh $(RTL) | $(BUILD)
	$(IVERILOG) -s $*_tb -o $@ $(RTL) $<

# the settling run's oscillator and divider stand-in
$(BUILD)/standin.vvp: standin_tb.sv ../bench/cosim/dco_div_model.sv | $(BUILD)
	$(IVERILOG) -s standin_tb -o $@ ../bench/cosim/dco_div_model.sv $<

# the settling run's wrapper with the stand-in
$(BUILD)/settle.vvp: settle_tb.sv $(RTL) ../bench/cosim/dco_div_model.sv ../bench/cosim/settle_top.sv | $(BUILD)
	$(IVERILOG) -s settle_tb -o $@ $(RTL) ../bench/cosim/dco_div_model.sv ../bench/cosim/settle_top.sv $<

$(UNITS): %: $(BUILD)/%.vvp
	$(VVP) $<

# the reset test is also a sign-off bench, so it prints its CPU minutes
reset: $(BUILD)/reset.vvp
	$(PYTHON) -c "import subprocess, sys; sys.path.insert(0, '..'); from bench import signoff_env; \
	code = subprocess.run(['vvp', '-n', '$<']).returncode; signoff_env.print_cpu_minutes(); sys.exit(code)"

# the cocotb bench that closes the loop around the loop model
# one run of the cases on each corner's plant
logic: | $(BUILD)
	$(PYTHON) logic_run.py $(BUILD)/logic $(PLANTS)

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module atc_ctrl $(RTL)

synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL); synth -top atc_ctrl; stat"
	sed -n '/Printing statistics/,$$p' $(BUILD)/synth.log | grep -m1 -E '^ +[0-9]+ cells'

clean:
	rm -rf $(BUILD)
