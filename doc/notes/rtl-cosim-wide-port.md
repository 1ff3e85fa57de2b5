# Loop logic: d_cosim with Icarus drops the upper half of ft[63:0]

## Failure

A smoke run of atc_ctrl under d_cosim (ngspice-45, `simulation="ivlng"`, digital nodes
only, no transistors) showed the fine code on the first 32 nodes of the `ft` port and
nothing on the other 32. A one-port probe module then gave these results for output vectors:

| port width | value driven | nodes that went high (0 = first listed) |
|---|---|---|
| 8 | bit 7, then bit 0 | node 0, then node 7 |
| 64 | bit 31 | node 0 |
| 64 | bit 0 | node 31 |
| 64 | bit 32 or bit 63 | none |

Ports of up to 32 bits map most significant bit first, as expected. In a 64-bit port
only bits 31..0 reach ngspice, on the first 32 nodes, and bits 63..32 are lost. The
cause lies in the bridge (its value transfer handles one 32-bit word), not in
the logic. The ivlng source was not inspected.

In the same run the registers stayed unknown until the first reference edge with `rst_n`
low. A reset asserted from time zero makes no negative edge for the asynchronous reset.
The flops reset on the first clk_ref edge instead, so the deck must hold `rst_n` low
across at least one clk_ref rising edge.

## Fix

atc_ctrl keeps its fixed ports. The loop deck must instantiate a wrapper that only
renames the thermometer into two 32-bit ports for d_cosim:

```systemverilog
module atc_ctrl_cosim (/* ports of atc_ctrl, with ft replaced by */
    output logic [31:0] ft_low, output logic [31:0] ft_high /* , ... */);
    atc_ctrl core (.ft({ft_high, ft_low}) /* , ... */);
endmodule
```

Its node list then carries ft_low[31:0] and ft_high[31:0] most significant bit first. A
probe module that splits one 64-bit value into two 32-bit ports this way brought bits 0,
31, 32 and 63 to the right nodes. The wrapper for atc_ctrl itself is not yet in the
tree, and no d_cosim run of it has been made.
