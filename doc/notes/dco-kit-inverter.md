# DCO bench: kit inverter rejected by ngspice

The first sweep stopped at parse time with "incorrect model type" on every code driver.
The kit's standard-cell netlist (asap7sc7p5t_28_R.sp) writes its transistors as `M`
instances, while the kit's device models are OSDI BSIM-CMG models, which ngspice only
binds to instances whose names start with `N`.

The cells' netlist that signoff hands to a command bench holds only the bench's own
cells, so the bench has to supply the inverter itself.

Fix: `kit_inverter()` in bench/dco.py copies `INVx1_ASAP7_75t_R` and its two parasitic
subcircuits from the kit into the run folder at run time, renames each `M` device to `N`
and drops the `w=` parameter (the fin count sets the width). It does nothing when the
cells' netlist already defines the inverter, so the loop bench can pass its own netlist.
