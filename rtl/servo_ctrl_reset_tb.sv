// Servo control reset test
`timescale 1ns / 1ps

module servo_ctrl_reset_tb;

    localparam real        HALF = 25.0;
    localparam int         SEED = 40213;
    localparam logic [5:0] FINAL_CODE = 6'd45;

    logic       clk;
    logic       rst_n;
    logic [5:0] code;
    wire  [5:0] dac;
    wire  [5:0] dac_n;

    servo_ctrl dut (.clk(clk), .rst_n(rst_n), .code(code), .en(1'b1), .dac(dac), .dac_n(dac_n));

    int seed = SEED;
    int checks = 0;
    int unknowns = 0;
    int failures = 0;
    int unknown_before = 0;
    bit counting = 1'b0;
    bit in_reset = 1'b0;
    bit code_toggling = 1'b0;

    function automatic int draw(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic int unknown_bits();
        int count;

        count = 0;
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(dac[i]))
                count++;
            if ($isunknown(dac_n[i]))
                count++;
        end
        return count;
    endfunction

    // count unknown outputs at the middle of each half cycle
    always begin
        #(HALF / 2);
        if (counting) begin
            checks++;
            unknowns += unknown_bits();
            if (in_reset && (dac !== 6'd0 || dac_n !== 6'h3f)) begin
                failures++;
                $display("  at %0.1f ns: dac %b dac_n %b while reset is held", $realtime, dac,
                         dac_n);
            end
        end else
            unknown_before += unknown_bits();
        #(HALF / 2);
    end

    // toggle the code between the clock edges, with unknown spells
    always begin
        #(HALF / 2 + 5.0);
        if (code_toggling)
            code = draw(0, 3) == 0 ? 6'bx : 6'(draw(0, 63));
        #(HALF / 2 - 5.0);
    end

    // start the clock after an unknown spell
    initial begin
        clk = 1'bx;
        #(2.0 * HALF);
        forever begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    initial begin
        // run without reset and with unknown or toggling inputs
        $display("Servo control reset test, seed %0d", SEED);
        rst_n = 1'b1;
        code = 6'bx;
        #(8.0 * HALF + 3.0);
        code_toggling = 1'b1;
        #(8.0 * HALF);
        $display("Before reset %0d output bit samples were unknown", unknown_before);

        // hold reset with the clock running and the code still toggling
        rst_n = 1'b0;
        in_reset = 1'b1;
        counting = 1'b1;
        #(20.0 * HALF);

        // settle the code, release reset, and follow the ramp
        code_toggling = 1'b0;
        code = FINAL_CODE;
        #(4.0 * HALF);
        rst_n = 1'b1;
        in_reset = 1'b0;
        #(2.0 * HALF * (FINAL_CODE + 4));
        if (dac !== FINAL_CODE || dac_n !== ~FINAL_CODE) begin
            failures++;
            $display("  dac %b dac_n %b after the ramp to %0d", dac, dac_n, FINAL_CODE);
        end

        // assert reset again with the clock running
        rst_n = 1'b0;
        in_reset = 1'b1;
        #(6.0 * HALF);

        $display("Unknown output bits %0d, wrong values %0d", unknowns, failures);
        $display("RESULT servo_ctrl_reset_tb unknowns %0d failures %0d checks %0d", unknowns,
                 failures, checks);
        $finish(0);
    end

endmodule
