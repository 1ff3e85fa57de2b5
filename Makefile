# aritileclock build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pll.toml
BUILD := build
RTL := rtl/atc_decode.sv rtl/atc_modctl.sv rtl/atc_qnc.sv rtl/atc_filter.sv rtl/atc_muldiv.sv rtl/atc_regs.sv \
       rtl/atc_bandsearch.sv rtl/atc_gainnorm.sv rtl/atc_lockdet.sv rtl/atc_seq.sv rtl/atc_ctrl.sv

.PHONY: all deps rtl synth unit pytest test signoff lock bench clean

all: rtl

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# LOGIC
rtl: $(BUILD)/rtl/atc_ctrl.vvp

$(BUILD)/rtl/atc_ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

synth: $(RTL)
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang $(RTL); synth -top atc_ctrl; stat" >/dev/null

unit: rtl
	$(MAKE) -C tb test

# MEASUREMENT CODE
pytest:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG)

test: deps rtl synth unit pytest signoff

# MAIN JOB: the locked loop at typical, with its plot
# Prints the run's progress while it runs, then the lock rows' figures; fails only when
# they fail or the run left no figures or plot, whatever the bench's other rows did.
lock: deps rtl
	$(PYTHON) bench/lock_job.py --config $(CONFIG) --corner tt --build $(BUILD)/signoff --plot doc/lock_tt.png

bench: rtl
	signoff sim $(CONFIG) $(NAME) --corner $(or $(CORNER),tt)

clean:
	rm -rf $(BUILD)
