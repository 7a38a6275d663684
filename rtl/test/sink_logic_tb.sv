// Self-checking testbench of sink_logic against its own model of the decoder and register.
`timescale 1ns / 1ps

module sink_logic_tb;

    localparam real PERIOD     = 10.0;
    localparam int  CODES      = 256;
    localparam int  SHOWN      = 20;       // mismatches printed in full
    localparam int  CODE_SEED  = 7321;
    localparam int  RESET_SEED = 4099;
    localparam int  POL_SEED   = 2713;
    localparam int  STBY_SEED  = 6151;
    localparam int  IDLE       = 6;        // zero clocks after a pulse, enough to drop two owed clocks
    localparam real TIMEOUT    = 2.0e6;    // ns, far beyond the 412 us that the sequences take

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pol  = 1'b0;
    logic        stby = 1'b0;
    logic [7:0]  code = '0;
    logic [14:0] therm;
    logic [3:0]  bin;
    logic        pol_q;
    logic        stby_q;

    sink_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pol    (pol),
        .stby   (stby),
        .code   (code),
        .therm  (therm),
        .bin    (bin),
        .pol_q  (pol_q),
        .stby_q (stby_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // The register loads on the third rising edge after rst_n is released, because
    // the first two edges shift the release through the synchroniser. A sampled stby
    // loads code 0, and stby_q rises at the second edge of a run of sampled stby and
    // falls at the first edge that samples it low. Reset holds stby_q low.
    int          released_edges = 0;
    logic [14:0] model_therm    = '0;
    logic [3:0]  model_bin      = '0;
    logic [7:0]  model_code     = '0;
    logic        model_stby_1   = 1'b0;
    logic        model_stby_q   = 1'b0;
    int          loaded [CODES];

    function automatic logic [14:0] unary(input logic [3:0] level);
        return 15'((16'd1 << level) - 16'd1);
    endfunction

    always @(negedge rst_n) begin
        released_edges = 0;
        model_therm    = '0;
        model_bin      = '0;
        model_code     = '0;
        model_stby_1   = 1'b0;
        model_stby_q   = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (released_edges >= 2) begin
                model_stby_q = stby && model_stby_1;
                model_stby_1 = stby;
                model_code   = stby ? 8'd0 : code;
                model_therm  = unary(model_code[7:4]);
                model_bin    = model_code[3:0];
                if (!stby)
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
        logic [20:0] seen, expected;
        if (!model_on)
            return;
        seen     = {stby_q, pol_q, therm, bin};
        expected = {model_stby_q, 1'b0, model_therm, model_bin};
        for (int b = 0; b < 21; b++) begin
            checks++;
            if (seen[b] !== expected[b])
                failures++;
        end
        if (seen !== expected) begin
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns %s: rst_n %b, stby_q %b pol_q %b therm %b bin %b, expected stby_q %b pol_q 0 therm %b bin %b from code %0d",
                         $realtime, where, rst_n, stby_q, pol_q, therm, bin, model_stby_q, model_therm, model_bin, model_code);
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

    // STANDBY MONITOR
    // Every clock whose edge sampled stby high holds code 0, stby_q follows the model after
    // the edge and before the next one, and stby_q rises only with code 0 in the clock before
    // and code 0 loaded at that edge. A reset clears stby_q without an edge and is left out.
    int   standby_checks      = 0;
    int   standby_rises       = 0;
    int   last_standby_code   = 0;
    logic last_stby_q         = 1'b0;
    logic standby_reset_since = 1'b0;

    task automatic check_standby(input bit good, input string what);
        checks++;
        standby_checks++;
        if (!good) begin
            failures++;
            if (failures <= SHOWN)
                $display("standby failure at %0.3f ns: %s (stby_q %b, pol_q %b, therm %b, bin %b)",
                         $realtime, what, stby_q, pol_q, therm, bin);
        end
    endtask

    always @(negedge rst_n)
        standby_reset_since = 1'b1;

    always @(posedge clk) begin
        int   now;
        logic sampled;
        sampled = stby;
        #1.0;
        now = output_code();
        if (sampled)
            check_standby(now == 0, "code 0 in a clock whose edge sampled stby high");
        check_standby(stby_q === model_stby_q, $sformatf("stby_q %b after the edge, expected %b", stby_q, model_stby_q));
        if (stby_q === 1'b1 && last_stby_q === 1'b0 && !standby_reset_since) begin
            standby_rises++;
            check_standby(last_standby_code == 0, "code 0 in the clock before stby_q rises");
            check_standby(now == 0, "code 0 loaded at the edge that raises stby_q");
        end
        last_standby_code   = now;
        last_stby_q         = stby_q;
        standby_reset_since = 1'b0;
        #(PERIOD - 2.0);
        check_standby(stby_q === model_stby_q, $sformatf("stby_q %b before the next edge, expected %b", stby_q, model_stby_q));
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

    // RANDOM STANDBY
    // stby pulses of one to six clocks, a third of them one clock long, with 2 to 20 clocks
    // between them, through a third shuffled order. stby changes at the falling edge, with
    // the code.
    logic standby_order  = 1'b0;
    logic standby_done   = 1'b0;
    int   standby_pulses = 0;

    initial begin : random_standby
        int seed, gap, width;
        seed = STBY_SEED;
        wait (standby_order);
        while (running) begin
            gap   = 2 + $unsigned($random(seed)) % 19;
            width = ($unsigned($random(seed)) % 3 == 0) ? 1 : 1 + $unsigned($random(seed)) % 6;
            repeat (gap) @(negedge clk);
            if (!running)
                break;
            stby = 1'b1;
            standby_pulses++;
            repeat (width) @(negedge clk);
            stby = 1'b0;
        end
        standby_done = 1'b1;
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
    task automatic present(input logic new_pol, input logic [7:0] new_code, input logic new_stby = 1'b0);
        @(negedge clk);
        pol  = new_pol;
        code = new_code;
        stby = new_stby;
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

    task automatic standby_step(input logic new_stby, input logic new_pol, input logic [7:0] new_code,
                                input logic want_stby, input logic want_pol, input int want_code, input string what);
        present(new_pol, new_code, new_stby);
        @(posedge clk);
        #1.0;
        check_standby(stby_q === want_stby && pol_q === want_pol && output_code() == want_code,
                      $sformatf("%s: expected stby_q %b, pol_q %b and code %0d, read code %0d",
                                what, want_stby, want_pol, want_code, output_code()));
    endtask

    task automatic settle(input logic new_pol, input int clocks);
        repeat (clocks)
            present(new_pol, 8'd0);
        @(posedge clk);
        #1.0;
    endtask

    // One biphasic pulse: a phase of `clocks` clocks at `level`, `gap` clocks at code 0 with
    // pol changing at the gap's sample `pol_at` (the first code of the second phase when it
    // equals `gap`), the second phase, then IDLE clocks at code 0. stby is high at the gap's
    // samples from `stby_from` up to but not including `stby_to`.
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
                         input int gap, input int pol_at, input int stby_from = 0, input int stby_to = 0);
        string name;
        name = $sformatf("pulse from pol %b, code %0d, %0d clocks, gap %0d, pol at %0d",
                         first, level, clocks, gap, pol_at);
        if (stby_to > stby_from)
            name = $sformatf("%s, stby from %0d to %0d", name, stby_from, stby_to);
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
            present(n >= pol_at ? !first : first, 8'd0, n >= stby_from && n < stby_to);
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

        // Exhaustive ascending, then two fixed-seed shuffles, then a third with standby pulses
        for (int n = 0; n < CODES; n++)
            order[n] = 8'(n);
        apply_order();

        shuffle(seed);
        apply_order();

        shuffle(seed);
        apply_order();

        shuffle(seed);
        standby_order = 1'b1;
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
        wait (resets_done && standby_done);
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

        // Standby inside the gap, at every place of pol and of the standby window
        for (int l = 0; l < 3; l++)
            for (int c = 0; c < 3; c++)
                for (int g = 1; g < 4; g++)
                    for (int at = 0; at <= shape_gap(g); at++)
                        for (int from = 0; from < shape_gap(g); from++)
                            for (int to = from + 1; to <= shape_gap(g); to++)
                                for (int first = 0; first < 2; first++)
                                    pulse(1'(first), shape_level(l), shape_clocks(c), shape_gap(g), at, from, to);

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

        // Standby entry and exit at a sink code, then pulses of one and two clocks
        settle(1'b0, IDLE);
        step(1'b0, 8'd200, 1'b0, 200, "sink code before standby");
        standby_step(1'b1, 1'b0, 8'd201, 1'b0, 1'b0, 0,   "code 0 at the edge that samples stby");
        standby_step(1'b1, 1'b0, 8'd202, 1'b1, 1'b0, 0,   "stby_q rises one edge later");
        standby_step(1'b1, 1'b0, 8'd203, 1'b1, 1'b0, 0,   "standby holds code 0");
        standby_step(1'b0, 1'b0, 8'd204, 1'b0, 1'b0, 204, "live code as stby_q falls");
        standby_step(1'b0, 1'b0, 8'd205, 1'b0, 1'b0, 205, "sink code without delay after standby");
        standby_step(1'b1, 1'b0, 8'd206, 1'b0, 1'b0, 0,   "one-clock standby loads code 0");
        standby_step(1'b0, 1'b0, 8'd207, 1'b0, 1'b0, 207, "one-clock standby leaves stby_q low");
        standby_step(1'b1, 1'b0, 8'd208, 1'b0, 1'b0, 0,   "two-clock standby loads code 0");
        standby_step(1'b1, 1'b0, 8'd209, 1'b1, 1'b0, 0,   "two-clock standby raises stby_q");
        standby_step(1'b0, 1'b0, 8'd210, 1'b0, 1'b0, 210, "two-clock standby ends");

        // Standby during the hold clock of a polarity change drops the samples that wait
        step(1'b0, 8'd70, 1'b0, 70, "sink code");
        step(1'b1, 8'd71, 1'b0, 0,  "code 0 with the old polarity");
        standby_step(1'b1, 1'b1, 8'd72, 1'b0, 1'b1, 0,  "pol_q moves at a standby entry in the hold clock");
        standby_step(1'b1, 1'b1, 8'd73, 1'b1, 1'b1, 0,  "stby_q rises after the hold clock");
        standby_step(1'b0, 1'b1, 8'd74, 1'b0, 1'b1, 74, "live source code at the exit, none of the waiting ones");
        step(1'b1, 8'd75, 1'b1, 75, "source code without delay after standby");

        // Standby while two sink codes wait, released with a nonzero live code
        step(1'b0, 8'd80, 1'b1, 0,  "code 0 with the old polarity");
        step(1'b0, 8'd81, 1'b0, 0,  "pol_q moves, two sink codes wait");
        step(1'b0, 8'd82, 1'b0, 80, "sink code two clocks late");
        step(1'b0, 8'd83, 1'b0, 81, "sink code two clocks late");
        standby_step(1'b1, 1'b0, 8'd84, 1'b0, 1'b0, 0,  "standby with two codes waiting loads code 0");
        standby_step(1'b1, 1'b0, 8'd85, 1'b1, 1'b0, 0,  "stby_q rises with the history cleared");
        standby_step(1'b0, 1'b0, 8'd86, 1'b0, 1'b0, 86, "live sink code at the exit, codes 82 and 83 dropped");
        step(1'b0, 8'd87, 1'b0, 87, "sink code without delay after standby");

        // stby and pol changing at the same edge, on entry and on exit
        standby_step(1'b1, 1'b1, 8'd120, 1'b0, 1'b0, 0,   "entry with a change: code 0 with the old polarity");
        standby_step(1'b1, 1'b1, 8'd121, 1'b1, 1'b1, 0,   "entry with a change: pol_q moves with stby_q");
        standby_step(1'b1, 1'b0, 8'd122, 1'b1, 1'b0, 0,   "pol_q follows pol at the next edge in standby");
        standby_step(1'b1, 1'b1, 8'd123, 1'b1, 1'b1, 0,   "pol_q follows pol back in standby");
        standby_step(1'b0, 1'b0, 8'd124, 1'b0, 1'b0, 0,   "exit with a change: pol_q moves as stby_q falls");
        standby_step(1'b0, 1'b0, 8'd125, 1'b0, 1'b0, 124, "exit with a change: live code one clock late");
        standby_step(1'b0, 1'b0, 8'd0,   1'b0, 1'b0, 125, "sink code one clock late");
        standby_step(1'b0, 1'b0, 8'd0,   1'b0, 1'b0, 0,   "code 0, owed clock dropped");
        standby_step(1'b0, 1'b0, 8'd126, 1'b0, 1'b0, 126, "sink code without delay");

        // One-clock standby with a change at the same edge
        standby_step(1'b1, 1'b1, 8'd130, 1'b0, 1'b0, 0,   "one-clock standby with a change loads code 0");
        standby_step(1'b0, 1'b1, 8'd131, 1'b0, 1'b1, 0,   "pol_q moves after the hold clock");
        standby_step(1'b0, 1'b1, 8'd132, 1'b0, 1'b1, 131, "source code one clock late");
        standby_step(1'b0, 1'b1, 8'd0,   1'b0, 1'b1, 132, "source code one clock late");
        standby_step(1'b0, 1'b1, 8'd0,   1'b0, 1'b1, 0,   "code 0, owed clock dropped");
        standby_step(1'b0, 1'b1, 8'd133, 1'b0, 1'b1, 133, "source code without delay");

        // Random pol, stby and codes, held for one to four clocks, with the monitors alone
        for (int n = 0; n < 600; n++) begin
            logic       random_pol, random_stby;
            logic [7:0] random_code;
            random_pol  = 1'($random(seed));
            random_stby = ($unsigned($random(seed)) % 4 == 0);
            random_code = ($unsigned($random(seed)) % 3 == 0) ? 8'd0 : 8'($random(seed));
            repeat (1 + $unsigned($random(seed)) % 4)
                present(random_pol, random_code, random_stby);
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
        $display("standby_pulses = %0d", standby_pulses);
        $display("standby_rises = %0d", standby_rises);
        $display("standby_checks = %0d", standby_checks);
        $display("bench_resets = %0d", resets);
        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish(0);
    end

endmodule
