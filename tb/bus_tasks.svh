// Register bus cycles of the benches, driven from the falling reference edge.
task automatic write(input logic [6:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    sel = 1; we = 1; addr = address; wdata = data;
    @(negedge clk_ref);
    sel = 0; we = 0;
endtask

task automatic read(input logic [6:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    sel = 1; we = 0; addr = address;
    #10 data = rdata;
    sel = 0;
endtask
