# aritileclock build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pll.toml
BUILD := build
RTL := rtl/atc_decode.sv rtl/atc_modctl.sv rtl/atc_qnc.sv rtl/atc_filter.sv rtl/atc_muldiv.sv rtl/atc_regs.sv \
       rtl/atc_bandsearch.sv rtl/atc_gainnorm.sv rtl/atc_lockdet.sv rtl/atc_watchdog.sv rtl/atc_pairing.sv rtl/atc_seq.sv rtl/atc_ctrl.sv

.PHONY: all deps rtl synth unit pytest test signoff lock bench loops loops-table cpu-table clean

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
# The run's progress is followed from its log, because signoff prints a bench's output
# only at its end. Lock is judged from the lock rows alone, so a pending row of the same
# bench does not stop the job.
lock: deps rtl
	$(PYTHON) bench/lock_job.py --config $(CONFIG) --corner tt --build $(BUILD)/signoff --plot doc/lock_tt.png

bench: rtl
	signoff sim $(CONFIG) $(NAME) --corner $(or $(CORNER),tt)

# SETTLING RUN OVER THE RANGE, outside CI
# Six points from 4.1 to 5.9 GHz at tt, JOBS side by side (each about an hour of one core),
# the +100 ps run alone; POINTS="16+0.45 24-0.45" runs some of them. The table is rebuilt
# from the run folders, so it names the points that did not run.
JOBS ?= 2
loops: rtl
	-$(PYTHON) bench/loops.py --jobs $(JOBS) --out $(BUILD)/loops $(if $(POINTS),--points $(POINTS))
	$(PYTHON) bench/loops_table.py $(BUILD)/loops doc/loops_tt.md

loops-table:
	$(PYTHON) bench/loops_table.py $(BUILD)/loops doc/loops_tt.md

# CPU and wall minutes of every bench of the last signoff run, as a Markdown table
cpu-table:
	$(PYTHON) bench/cpu_table.py $(BUILD)/signoff/pll

clean:
	rm -rf $(BUILD)

# FULL SWEEPS OF THE BIAS, PUMP AND DCO BENCHES, outside CI
# The sign-off benches run only the cases that set their rows; these run every case, one
# bench at one corner at a time, each in a folder of its own under build/sweeps. Every
# corner runs, and the target fails at the end if a corner's bench failed or missed a row
# (cp_err misses at every corner, out of reach).
SWEEP_CORNERS ?= tt ss ff
bias-sweep cp-sweep dco-sweep:
	@mkdir -p $(BUILD)/sweeps; failed=""; bench=$(subst -sweep,,$@); \
	for corner in $(SWEEP_CORNERS); do \
	  echo "$$bench --full at $$corner: $(BUILD)/sweeps/$$bench-$$corner.log"; \
	  env $$(echo $$bench | tr a-z A-Z)_ARGS=--full signoff sim $(CONFIG) $$bench --corner $$corner \
	    --out $(BUILD)/sweeps/$$bench-$$corner > $(BUILD)/sweeps/$$bench-$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  grep -v "^# band" $(BUILD)/sweeps/$$bench-$$corner.log | tail -n 20; \
	done; \
	if [ -n "$$failed" ]; then echo "$$bench --full failed or missed a row at$$failed"; exit 1; fi

block-sweeps: bias-sweep cp-sweep dco-sweep oneshot-sweep div-sweep

.PHONY: bias-sweep cp-sweep dco-sweep block-sweeps

# The sign-off runs of oneshot and div keep only the cases that set their rows. These
# targets run every case (--at full=1) at the sweep's corners, one run at a time, and the
# results are recorded in doc/notes/block-sweeps.md, failures too.
comma := ,
empty :=
space := $(empty) $(empty)
.PHONY: oneshot-sweep div-sweep
oneshot-sweep div-sweep:
	signoff sim $(CONFIG) $(@:-sweep=) --corner $(subst $(space),$(comma),$(strip $(SWEEP_CORNERS))) --at full=1 -j 1 --out $(BUILD)/sweeps/$(@:-sweep=)
