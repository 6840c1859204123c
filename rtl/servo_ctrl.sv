// Servo DAC code control
`timescale 1ns / 1ps

module servo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] code,
    output logic [5:0] dac,
    output logic [5:0] dac_n
);

    logic [5:0] target;
    logic [5:0] rise;
    logic [5:0] fall;
    logic [5:0] next;
    logic       busy;
    logic       gated_clk;

    // gate the clock once the code is reached
    assign busy = (code != target) || (rise != target) || (fall != rise);

    // The flow takes the kit's clock-gating cell, which it times as a gate. Co-simulation keeps
    // the same latch and AND in plain logic, because the cell's Liberty gives Yosys no function.
`ifdef KIT_CLOCK_GATE
    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(busy), .GCLK(gated_clk));
`else
    logic enable;

    always_latch
        if (!clk) enable = busy;

    assign gated_clk = clk & enable;
`endif

    // sample the target code
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) target <= '0;
        else        target <= code;

    // step one LSB toward the target
    always_comb
        if (rise < target)      next = rise + 6'd1;
        else if (rise > target) next = rise - 6'd1;
        else                    next = rise;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) rise <= '0;
        else        rise <= next;

    // repeat each step half a cycle later
    always_ff @(negedge gated_clk or negedge rst_n)
        if (!rst_n) fall <= '0;
        else        fall <= rise;

    // Drive each steering pair so that the line that turns a switch on moves at the rising
    // edge and the line that turns the other off moves at the next falling edge. Both switches
    // of a changing bit then conduct for half a cycle, whichever way the bit goes.
    assign dac   = rise & fall;
    assign dac_n = ~(rise | fall);

endmodule
