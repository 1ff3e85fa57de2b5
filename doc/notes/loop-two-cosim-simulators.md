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
