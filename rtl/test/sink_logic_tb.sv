// Self-checking testbench of sink_logic against its own model of the decoder and register.
`timescale 1ns / 1ps

module sink_logic_tb;

    localparam real PERIOD     = 10.0;
    localparam int  CODES      = 256;
    localparam int  SHOWN      = 20;       // mismatches printed in full
    localparam int  CODE_SEED  = 7321;
    localparam int  RESET_SEED = 4099;
    localparam int  POL_SEED   = 2713;
    localparam int  IDLE       = 6;        // zero clocks after a pulse, enough to drop two owed clocks
    localparam real TIMEOUT    = 200000.0; // ns, far beyond the 50 us that the sequences take

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pol  = 1'b0;
    logic [7:0]  code = '0;
    logic [14:0] therm;
    logic [3:0]  bin;
    logic        pol_q;

    sink_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pol   (pol),
        .code  (code),
        .therm (therm),
        .bin   (bin),
        .pol_q (pol_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // The register loads on the third rising edge after rst_n is released, because
    // the first two edges shift the release through the synchroniser.
    int          released_edges = 0;
    logic [14:0] model_therm    = '0;
    logic [3:0]  model_bin      = '0;
    logic [7:0]  model_code     = '0;
    int          loaded [CODES];

    function automatic logic [14:0] unary(input logic [3:0] level);
        return 15'((16'd1 << level) - 16'd1);
    endfunction

    always @(negedge rst_n) begin
        released_edges = 0;
        model_therm    = '0;
        model_bin      = '0;
        model_code     = '0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (released_edges >= 2) begin
                model_therm = unary(code[7:4]);
                model_bin   = code[3:0];
                model_code  = code;
                loaded[code]++;
            end else begin
                released_edges++;
            end
        end
    end

    // COMPARISON
    // The model holds sink polarity with no delay, so it is compared only while pol stays 0.
    int   checks   = 0;
    int   failures = 0;
    logic model_on = 1'b1;

    task automatic compare(input string where);
        logic [19:0] seen, expected;
        if (!model_on)
            return;
        seen     = {pol_q, therm, bin};
        expected = {1'b0, model_therm, model_bin};
        for (int b = 0; b < 20; b++) begin
            checks++;
            if (seen[b] !== expected[b])
                failures++;
        end
        if (seen !== expected) begin
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns %s: rst_n %b, pol_q %b therm %b bin %b, expected pol_q 0 therm %b bin %b from code %0d",
                         $realtime, where, rst_n, pol_q, therm, bin, model_therm, model_bin, model_code);
        end
    endtask

    // Outputs are compared 1 ns after each rising edge and again 1 ns before the next one,
    // after the code has changed on the falling edge, so a transparent register also fails.
    always @(posedge clk) begin
        #1.0 compare("after the edge");
        #(PERIOD - 2.0) compare("before the next edge");
    end

    // POLARITY CHECKS
    int polarity_checks = 0;

    task automatic check(input bit good, input string what);
        checks++;
        polarity_checks++;
        if (!good) begin
            failures++;
            if (failures <= SHOWN)
                $display("polarity failure at %0.3f ns: %s (pol_q %b, therm %b, bin %b)",
                         $realtime, what, pol_q, therm, bin);
        end
    endtask

    // Output code read back from the switches, or -1 for a thermometer code with a gap.
    function automatic int output_code();
        int level;
        level = 0;
        for (int i = 0; i < 15; i++)
            level += therm[i];
        if (therm !== unary(4'(level)) || $isunknown(bin))
            return -1;
        return 16 * level + bin;
    endfunction

    // P4 MONITOR
    // Every move of pol_q at a clock edge needs code 0 in the clock before it and code 0
    // loaded at that edge. A reset clears pol_q without an edge and is left out.
    int   last_code   = 0;
    logic last_pol    = 1'b0;
    logic reset_since = 1'b0;
    int   pol_moves   = 0;

    always @(negedge rst_n)
        reset_since = 1'b1;

    always @(posedge clk) begin
        int now;
        #1.0;
        now = output_code();
        check(now >= 0 && !$isunknown(pol_q), "outputs are a thermometer code and a known polarity");
        if (pol_q !== last_pol && !reset_since && rst_n === 1'b1) begin
            pol_moves++;
            check(last_code == 0, "code 0 in the clock before pol_q moves");
            check(now == 0, "code 0 loaded at the edge that moves pol_q");
        end
        last_code   = now;
        last_pol    = pol_q;
        reset_since = 1'b0;
    end

    // RANDOM RESETS
    // rst_n is asserted and released between 2.0 and 8.5 ns after a rising edge, clear of the
    // sample points. Releases near the edge are the reset test's job.
    logic running     = 1'b0;
    logic resets_done = 1'b0;
    int   resets      = 0;

    initial begin : random_resets
        int seed, gap, hold;
        seed = RESET_SEED;
        wait (running);
        while (running) begin
            gap  = 15 + $unsigned($random(seed)) % 50;
            hold = 1 + $unsigned($random(seed)) % 3;
            repeat (gap) @(posedge clk);
            #(2.0 + 0.1 * ($unsigned($random(seed)) % 66));
            if (!running)
                break;
            rst_n = 1'b0;
            resets++;
            #0.5 compare("during reset");
            repeat (hold) @(posedge clk);
            #(2.0 + 0.1 * ($unsigned($random(seed)) % 66));
            rst_n = 1'b1;
        end
        resets_done = 1'b1;
    end

    // SEQUENCES
    logic [7:0] order [CODES];

    // PULSE SHAPES
    function automatic logic [7:0] shape_level(input int index);
        case (index)
            0:       return 8'd1;
            1:       return 8'd128;
            default: return 8'd255;
        endcase
    endfunction

    function automatic int shape_clocks(input int index);
        case (index)
            0:       return 1;
            1:       return 2;
            default: return 20;
        endcase
    endfunction

    function automatic int shape_gap(input int index);
        case (index)
            0:       return 0;
            1:       return 1;
            2:       return 2;
            default: return 4;
        endcase
    endfunction

    task automatic apply_order();
        for (int n = 0; n < CODES; n++) begin
            @(negedge clk);
            code = order[n];
        end
    endtask

    task automatic shuffle(inout int seed);
        logic [7:0] swap;
        int         k;
        for (int n = CODES - 1; n > 0; n--) begin
            k        = $unsigned($random(seed)) % (n + 1);
            swap     = order[n];
            order[n] = order[k];
            order[k] = swap;
        end
    endtask

    // POLARITY SEQUENCES
    // Each sample is presented at the falling edge and the outputs are read 1 ns after
    // the rising edge that takes it.
    task automatic present(input logic new_pol, input logic [7:0] new_code);
        @(negedge clk);
        pol  = new_pol;
        code = new_code;
    endtask

    task automatic expect_after_edge(input logic want_pol, input int want_code, input string what);
        @(posedge clk);
        #1.0;
        check(pol_q === want_pol && output_code() == want_code,
              $sformatf("%s: expected pol_q %b and code %0d, read code %0d", what, want_pol, want_code, output_code()));
    endtask

    task automatic step(input logic new_pol, input logic [7:0] new_code,
                        input logic want_pol, input int want_code, input string what);
        present(new_pol, new_code);
        expect_after_edge(want_pol, want_code, what);
    endtask

    task automatic settle(input logic new_pol, input int clocks);
        repeat (clocks)
            present(new_pol, 8'd0);
        @(posedge clk);
        #1.0;
    endtask

    // One biphasic pulse: a phase of `clocks` clocks at `level`, `gap` clocks at code 0 with
    // pol changing at the gap's sample `pol_at` (the first code of the second phase when it
    // equals `gap`), the second phase, then IDLE clocks at code 0.
    logic [7:0] pulse_code;
    logic       pulse_first;
    logic       counting = 1'b0;
    int         first_clocks, second_clocks, gap_clocks, stray_clocks;

    always @(posedge clk) begin
        int now;
        #1.0;
        if (counting) begin
            now = output_code();
            if (now == pulse_code && pol_q === pulse_first && second_clocks == 0)
                first_clocks++;
            else if (now == pulse_code && pol_q === !pulse_first)
                second_clocks++;
            else if (now == 0 && first_clocks > 0 && second_clocks == 0)
                gap_clocks++;
            else if (now != 0)
                stray_clocks++;
        end
    end

    task automatic pulse(input logic first, input logic [7:0] level, input int clocks,
                         input int gap, input int pol_at);
        string name;
        name = $sformatf("pulse from pol %b, code %0d, %0d clocks, gap %0d, pol at %0d",
                         first, level, clocks, gap, pol_at);
        settle(first, 4);

        pulse_first   = first;
        pulse_code    = level;
        first_clocks  = 0;
        second_clocks = 0;
        gap_clocks    = 0;
        stray_clocks  = 0;
        counting      = 1'b1;

        repeat (clocks)
            present(first, level);
        for (int n = 0; n < gap; n++)
            present(n >= pol_at ? !first : first, 8'd0);
        repeat (clocks)
            present(!first, level);
        settle(!first, IDLE);
        counting = 1'b0;

        check(first_clocks == clocks, $sformatf("%s: first phase %0d clocks", name, first_clocks));
        check(second_clocks == clocks, $sformatf("%s: second phase %0d clocks", name, second_clocks));
        check(gap_clocks >= gap && gap_clocks >= 2, $sformatf("%s: gap %0d clocks", name, gap_clocks));
        check(stray_clocks == 0, $sformatf("%s: %0d clocks at another code", name, stray_clocks));
    endtask

    // Reset with pol high: the first loading edge after the release starts the change.
    task automatic reset_with_source();
        #3.0 rst_n = 1'b0;
        #0.5 check(pol_q === 1'b0 && output_code() == 0, "reset clears pol_q and the code");
        repeat (2) present(1'b1, 8'd90);
        #2.0 rst_n = 1'b1;
        expect_after_edge(1'b0, 0, "first edge after the release");
        step(1'b1, 8'd91, 1'b0, 0, "second edge after the release");
        step(1'b1, 8'd92, 1'b0, 0, "code 0 with sink polarity after reset");
        step(1'b1, 8'd93, 1'b1, 0, "pol_q moves with code 0 after reset");
        step(1'b1, 8'd94, 1'b1, 92, "first source code after reset");
        step(1'b1, 8'd95, 1'b1, 93, "source codes follow two clocks late");
    endtask

    initial begin : watchdog
        #(TIMEOUT);
        $fatal(1, "sink_logic_tb did not finish within %0.0f ns", TIMEOUT);
    end

    initial begin : sequences
        int seed, missing;
        seed = CODE_SEED;

        // Power-up reset, released in the low phase before the third rising edge
        #1.0 rst_n = 1'b0;
        #(2 * PERIOD + 1.0) rst_n = 1'b1;
        running = 1'b1;

        // Exhaustive ascending, then two fixed-seed shuffles
        for (int n = 0; n < CODES; n++)
            order[n] = 8'(n);
        apply_order();

        shuffle(seed);
        apply_order();

        shuffle(seed);
        apply_order();

        running = 1'b0;
        @(negedge clk);
        @(negedge clk);

        // Stimulus coverage
        missing = 0;
        for (int n = 0; n < CODES; n++)
            if (loaded[n] == 0)
                missing++;
        if (missing > 0) begin
            $display("%0d codes were never loaded outside reset, each counted as a failure", missing);
            failures += missing;
        end

        // P4 sequence from a sink code, and the return to no delay
        model_on = 1'b0;
        seed     = POL_SEED;
        wait (resets_done);
        settle(1'b0, 4);
        step(1'b0, 8'd200, 1'b0, 200, "sink code");
        step(1'b1, 8'd77,  1'b0, 0,   "code 0 with the old polarity at the change");
        step(1'b1, 8'd78,  1'b1, 0,   "pol_q moves one clock after code 0");
        step(1'b1, 8'd79,  1'b1, 77,  "first source code");
        step(1'b1, 8'd0,   1'b1, 78,  "second source code");
        step(1'b1, 8'd0,   1'b1, 79,  "third source code");
        step(1'b1, 8'd0,   1'b1, 0,   "code 0, one owed clock dropped");
        step(1'b1, 8'd0,   1'b1, 0,   "code 0, both owed clocks dropped");
        step(1'b1, 8'd5,   1'b1, 5,   "source code without delay");

        // Change back while the code is already 0
        step(1'b1, 8'd0, 1'b1, 0, "source code 0");
        step(1'b0, 8'd0, 1'b1, 0, "code 0 with the old polarity at a change at code 0");
        step(1'b0, 8'd0, 1'b0, 0, "pol_q moves with code 0");
        step(1'b0, 8'd9, 1'b0, 9, "sink code without delay");

        // Change at code 0 with the new code in the next clock
        step(1'b0, 8'd0,  1'b0, 0,   "sink code 0");
        step(1'b1, 8'd0,  1'b0, 0,   "code 0 with the old polarity");
        step(1'b1, 8'd40, 1'b1, 0,   "pol_q moves, the source code waits");
        step(1'b1, 8'd41, 1'b1, 40,  "source code one clock late");
        step(1'b1, 8'd0,  1'b1, 41,  "source code one clock late");
        step(1'b1, 8'd0,  1'b1, 0,   "code 0, owed clock dropped");
        step(1'b1, 8'd42, 1'b1, 42,  "source code without delay");

        // Equal phases, each order, with pol at every place in the gap
        for (int l = 0; l < 3; l++)
            for (int c = 0; c < 3; c++)
                for (int g = 0; g < 4; g++)
                    for (int at = 0; at <= shape_gap(g); at++)
                        for (int first = 0; first < 2; first++)
                            pulse(1'(first), shape_level(l), shape_clocks(c), shape_gap(g), at);

        // pol toggling every clock, at code 0, at full scale and at random codes
        for (int kind = 0; kind < 3; kind++) begin
            settle(1'b0, IDLE);
            for (int n = 0; n < 40; n++)
                present(1'(n % 2 == 0), kind == 0 ? 8'd0 : kind == 1 ? 8'd255 : 8'($random(seed)));
            settle(1'b0, IDLE);
            check(pol_q === 1'b0, $sformatf("toggling of kind %0d ends in sink polarity", kind));
            step(1'b0, 8'd33, 1'b0, 33, "sink code without delay after toggling");
        end

        // Random pol and codes, held for one to four clocks, with the monitor alone
        for (int n = 0; n < 400; n++) begin
            logic       random_pol;
            logic [7:0] random_code;
            random_pol  = 1'($random(seed));
            random_code = ($unsigned($random(seed)) % 3 == 0) ? 8'd0 : 8'($random(seed));
            repeat (1 + $unsigned($random(seed)) % 4)
                present(random_pol, random_code);
        end

        // pol with reset, from the middle of a source phase and from the clock before a change
        settle(1'b1, IDLE);
        step(1'b1, 8'd60, 1'b1, 60, "source code");
        reset_with_source();
        settle(1'b0, IDLE);
        step(1'b0, 8'd70, 1'b0, 70, "sink code");
        step(1'b1, 8'd71, 1'b0, 0,  "code 0 with the old polarity");
        #3.0 rst_n = 1'b0;
        #0.5 check(pol_q === 1'b0 && output_code() == 0, "reset between code 0 and the pol_q move");
        present(1'b0, 8'd72);
        #2.0 rst_n = 1'b1;
        expect_after_edge(1'b0, 0, "first edge after the release");
        step(1'b0, 8'd73, 1'b0, 0,  "second edge after the release");
        step(1'b0, 8'd74, 1'b0, 74, "sink code without delay after reset");
        step(1'b0, 8'd75, 1'b0, 75, "sink code without delay after reset");

        $display("polarity_moves = %0d", pol_moves);
        $display("polarity_checks = %0d", polarity_checks);
        $display("bench_resets = %0d", resets);
        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish(0);
    end

endmodule
