// Servo DAC code control
`timescale 1ns / 1ps

module servo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] code,
    input  logic       en,
    output logic [5:0] dac,
    output logic [5:0] dac_n
);

    logic [5:0] target;
    logic [5:0] present;
    logic [5:0] next;
    logic       busy;
    logic       gated_clk;

    // gate the clock once the code is reached
    assign busy = (code != target) || (present != target);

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
        if (present < target)      next = present + 6'd1;
        else if (present > target) next = present - 6'd1;
        else                       next = present;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) present <= '0;
        else        present <= next;

    // Drive both lines of each pair from the one register, so they move together at the rising
    // edge. The drivers delay each line's rise, which gives the overlap of the two switches.
    // While EN is low both lines stand high, which turns both switches of every pair on, and the
    // lines stay still however the code steps: with no current in the DAC, a switch gate falling
    // would couple its common node below ground. EN reaches the outputs without the clock.
    assign dac   = present | {6{~en}};
    assign dac_n = ~present | {6{~en}};

endmodule
