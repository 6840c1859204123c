// Servo control bench
`timescale 1ns / 1ps

module servo_ctrl_tb;

    localparam real HALF = 25.0;
    localparam int  SEED = 20611;
    localparam int  ACTIONS = 600;
    localparam int  REPORTS = 12;
    localparam int  WAIT_LIMIT = 200;

    localparam logic [1:0] OUTPUT_ON = 2'b10;
    localparam logic [1:0] DUMP_ON = 2'b01;
    localparam logic [1:0] BOTH_ON = 2'b11;

    typedef enum {NO_EDGE, RISING, FALLING} clock_edge_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [5:0] code = '0;
    logic       en = 1'b1;
    wire  [5:0] dac;
    wire  [5:0] dac_n;

    servo_ctrl dut (.clk(clk), .rst_n(rst_n), .code(code), .en(en), .dac(dac), .dac_n(dac_n));

    // reference model
    logic [5:0] sampled = '0;
    logic [5:0] present = '0;

    // clock and edge bookkeeping
    bit          running = 1'b0;
    real         last_move = 0.0;
    real         last_rise = 0.0;
    clock_edge_t edge_seen = NO_EDGE;
    bit          reset_seen = 1'b0;
    bit          wake_seen = 1'b0;
    event        boundary;

    // pair tracking
    logic [1:0] pair_seen [6];
    int         rises [6];
    int         falls [6];
    bit         primed = 1'b0;

    // counts
    int seed = SEED;
    int checks = 0;
    int reported = 0;
    int model_mismatches = 0;
    int pair_faults = 0;
    int uncomplemented = 0;
    int off_edge = 0;
    int missing_directions = 0;
    int ramp_faults = 0;
    int resets_mid_ramp = 0;
    int stops_high = 0;
    int stops_low = 0;
    int power_downs = 0;
    int stepped_while_down = 0;

    function automatic int draw(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic logic [5:0] step(input logic [5:0] from, input logic [5:0] toward);
        if (toward > from) return from + 6'd1;
        if (toward < from) return from - 6'd1;
        return from;
    endfunction

    task automatic report(input string text);
        if (reported < REPORTS)
            $display("  at %0.1f ns: %s", $realtime, text);
        reported++;
    endtask

    // compare with the model and follow each pair
    task automatic compare();
        logic [1:0] old_pair;
        logic [1:0] new_pair;
        bit         good;

        checks++;
        if (dac !== (present | {6{~en}}) || dac_n !== (~present | {6{~en}})) begin
            model_mismatches++;
            report($sformatf("dac %b dac_n %b, model %b %b, en %b", dac, dac_n, present, ~present,
                             en));
        end

        for (int i = 0; i < 6; i++) begin
            old_pair = pair_seen[i];
            new_pair = {dac[i], dac_n[i]};
            good = 1'b1;
            if (!primed)
                good = 1'b1;
            else if (!en)
                good = new_pair === BOTH_ON;
            else if (new_pair !== OUTPUT_ON && new_pair !== DUMP_ON)
                good = 1'b0;
            else if (reset_seen)
                good = new_pair === DUMP_ON;
            else if (wake_seen)
                good = 1'b1;
            else if (new_pair !== old_pair) begin
                good = edge_seen == RISING;
                if (good && new_pair === OUTPUT_ON)
                    rises[i]++;
                else if (good)
                    falls[i]++;
            end
            if (!good) begin
                pair_faults++;
                report($sformatf("bit %0d pair went from %b to %b over a %s edge%s", i, old_pair,
                                 new_pair, edge_seen.name(), reset_seen ? " with reset" : ""));
            end
            pair_seen[i] = new_pair;
        end
        primed = 1'b1;
        edge_seen = NO_EDGE;
        reset_seen = 1'b0;
        wake_seen = 1'b0;
    endtask

    // run the 20 MHz clock on a 25 ns grid, step the model at each rising edge
    // The step at a rising edge goes toward the code sampled at the edge before, because the
    // target is registered ahead of the stepping.
    always begin
        #(HALF / 2);
        compare();
        #(HALF / 2);
        if (running) begin
            if (!clk) begin
                edge_seen = RISING;
                last_move = $realtime;
                last_rise = $realtime;
                if (rst_n) begin
                    present = step(present, sampled);
                    sampled = code;
                end
            end else
                edge_seen = FALLING;
            clk = ~clk;
        end
        -> boundary;
    end

    // flag a line that moves away from the rising, reset and EN edges
    always @(dac or dac_n)
        if ($realtime != last_move) begin
            off_edge++;
            report($sformatf("dac %b dac_n %b changed away from a rising edge", dac, dac_n));
        end

    // flag a pair whose lines are not complements
    // Wait 1 ps, the time precision, so that the zero-delay updates of the time step have settled.
    always @(dac or dac_n) begin
        #0.001;
        if (en && dac_n !== ~dac) begin
            uncomplemented++;
            report($sformatf("dac %b dac_n %b are not complements", dac, dac_n));
        end
    end

    task automatic assert_reset();
        if (present != sampled)
            resets_mid_ramp++;
        last_move = $realtime;
        reset_seen = 1'b1;
        sampled = '0;
        present = '0;
        rst_n = 1'b0;
    endtask

    // hold reset for one to most_boundaries half cycles, then release it between edges
    task automatic reset_pulse(input int most_boundaries);
        assert_reset();
        repeat (draw(1, most_boundaries)) @(boundary);
        #(draw(2, 23));
        rst_n = 1'b1;
    endtask

    // change the code between clock edges, in either half cycle
    task automatic set_code(input logic [5:0] value);
        repeat (draw(1, 2)) @(boundary);
        #(draw(2, 23));
        code = value;
    endtask

    task automatic dwell();
        if (draw(0, 1))
            repeat (draw(0, 10)) @(boundary);
        else
            repeat (draw(10, 140)) @(boundary);
    endtask

    task automatic settle();
        repeat (140) @(boundary);
    endtask

    // power down for a while, maybe with a new code or a reset, and wake
    // The model goes on stepping while EN is low, so the lines must wake at the stepped code.
    task automatic power_down(input bit new_code, input bit with_reset);
        logic [5:0] entry_code;

        set_code(code);
        last_move = $realtime;
        en = 1'b0;
        power_downs++;
        entry_code = present;
        if (new_code)
            set_code(6'(draw(0, 63)));
        if (with_reset) begin
            repeat (draw(1, 5)) @(boundary);
            #(draw(2, 23));
            reset_pulse(3);
        end
        dwell();
        if (present != entry_code)
            stepped_while_down++;
        repeat (draw(0, 1)) @(boundary);
        #(draw(2, 23));
        last_move = $realtime;
        wake_seen = 1'b1;
        en = 1'b1;
    endtask

    // time a full ramp from the sampling edge to the last step
    task automatic time_ramp(input logic [5:0] from, input logic [5:0] to);
        real start;
        real took;
        int  count;

        set_code(from);
        settle();
        @(posedge clk);
        #(draw(2, 20));
        code = to;
        @(posedge clk);
        start = $realtime;
        count = 0;
        while (!(dac === to && dac_n === ~to) && count < WAIT_LIMIT) begin
            @(boundary);
            #(HALF / 2);
            count++;
        end
        took = last_rise - start;
        $display("Ramp from %0d to %0d took %0.1f ns", from, to, took);
        if (count >= WAIT_LIMIT || took != 2.0 * HALF * (to > from ? to - from : from - to)) begin
            ramp_faults++;
            report($sformatf("ramp from %0d to %0d took %0.1f ns", from, to, took));
        end
    endtask

    task automatic reset_mid_ramp();
        set_code(present < 32 ? 6'd63 - 6'(draw(0, 3)) : 6'(draw(0, 3)));
        repeat (draw(6, 50)) @(boundary);
        #(draw(2, 23));
        reset_pulse(5);
    endtask

    // stop the clock high or low, maybe change the code or reset while it stands
    task automatic stop_clock(input bit high, input bit new_code, input bit with_reset);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        #(draw(2, 10));
        running = 1'b0;
        if (high)
            stops_high++;
        else
            stops_low++;
        repeat (draw(1, 6)) @(boundary);
        if (new_code)
            set_code(6'(draw(0, 63)));
        if (with_reset) begin
            #(draw(2, 10));
            reset_pulse(3);
        end
        repeat (draw(1, 10)) @(boundary);
        #(draw(2, 23));
        running = 1'b1;
    endtask

    initial begin
        int choice;

        // hold reset with the clock running
        $display("Servo control bench, seed %0d", SEED);
        rst_n = 1'b0;
        last_move = $realtime;
        #(draw(2, 10));
        running = 1'b1;
        repeat (6) @(boundary);
        #(draw(2, 23));
        rst_n = 1'b1;

        // sweep full scale and time the 48-step ramps
        $display("Directed ramps");
        set_code(6'd63);
        settle();
        set_code(6'd0);
        settle();
        time_ramp(6'd8, 6'd56);
        time_ramp(6'd56, 6'd8);

        // stop the clock during a ramp and while gated
        $display("Directed clock stops");
        set_code(6'd20);
        repeat (10) @(boundary);
        stop_clock(1'b1, 1'b0, 1'b0);
        repeat (10) @(boundary);
        stop_clock(1'b0, 1'b1, 1'b0);
        settle();
        stop_clock(1'b1, 1'b1, 1'b0);
        settle();
        stop_clock(1'b0, 1'b0, 1'b0);
        set_code(6'd33);
        settle();

        // power down at full scale, step to zero while down, and wake
        $display("Directed power-downs");
        set_code(6'd63);
        settle();
        power_down(1'b0, 1'b0);
        settle();
        set_code(6'd63);
        settle();
        last_move = $realtime;
        en = 1'b0;
        power_downs++;
        set_code(6'd0);
        settle();
        if (present != 6'd63)
            stepped_while_down++;
        #(draw(2, 23));
        last_move = $realtime;
        wake_seen = 1'b1;
        en = 1'b1;
        settle();
        power_down(1'b1, 1'b1);
        settle();

        // reset in the middle of ramps
        $display("Directed resets");
        reset_mid_ramp();
        settle();
        reset_mid_ramp();
        settle();

        // mix random codes, dwells, resets and clock stops
        $display("Random actions, %0d of them", ACTIONS);
        for (int n = 0; n < ACTIONS; n++) begin
            choice = draw(0, 99);
            if (choice < 80) begin
                set_code(6'(draw(0, 63)));
                dwell();
            end else if (choice < 88) begin
                reset_mid_ramp();
                dwell();
            end else if (choice < 93) begin
                power_down(draw(0, 1), draw(0, 4) == 0);
                dwell();
            end else begin
                stop_clock(draw(0, 1), draw(0, 1), draw(0, 4) == 0);
                dwell();
            end
        end
        settle();

        // check that every pair changed both ways
        for (int i = 0; i < 6; i++) begin
            $display("Bit %0d changed %0d times up and %0d times down", i, rises[i], falls[i]);
            if (rises[i] == 0 || falls[i] == 0)
                missing_directions++;
        end
        $display("Resets in a ramp %0d, clock stops high %0d and low %0d",
                 resets_mid_ramp, stops_high, stops_low);
        $display("Power-downs %0d, of which the code stepped while down in %0d",
                 power_downs, stepped_while_down);
        $display("Model mismatches %0d, pair faults %0d, pairs not complements %0d",
                 model_mismatches, pair_faults, uncomplemented);
        $display("Changes away from the rising edges %0d, directions or steps while down missing %0d, ramp faults %0d",
                 off_edge, missing_directions, ramp_faults);
        if (stepped_while_down == 0)
            missing_directions++;
        $display("RESULT servo_ctrl_tb failures %0d checks %0d",
                 model_mismatches + pair_faults + uncomplemented + off_edge + missing_directions
                 + ramp_faults, checks);
        $finish(0);
    end

endmodule
