# Loop bench: one Icarus simulation a process

The settling run needs two d_cosim instances, the logic and the behavioural divider. With
both on Icarus, ngspice printed "This VVP simulation has already run and can not be
reused" and then stopped with a segmentation fault: libvvp hosts one simulation a
process.

Fix: the logic stays on Icarus and the behavioural divider is compiled with Verilator
(`ngspice vlnggen`), which names its library after a `.v` source, so the bench copies
`bench/cosim/div_model.sv` to `div_model.v` and passes `--default-language 1800-2017`.
The two instances also need distinct `irreversible` values.

An output delay written inside the Verilog (`late <= #100 q`) did not come out of d_cosim
correctly in a scratch run, so the divider's delay is the instance's `delay` parameter.

## Later: one simulation for the logic and the stand-in

The settling run now runs the oscillator, its buffer and the divider inside the logic's
own Icarus simulation (bench/cosim/dco_div_model.sv under bench/cosim/settle_top.sv), so
it has one d_cosim instance and no Verilator model. The stand-in needs delays computed
while it runs (half an oscillator period from the fine code, the divider's delay from the
modulus). A Verilator build of such a model with `--timing` crashed ngspice with "double
free detected" right after the initial solution in a scratch run, while Icarus takes real
delays as they are.
