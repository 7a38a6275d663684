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
    localparam int  REST       = 5;        // clocks at code 0 between pulses, the least the sequencer needs
    localparam int  OWED       = 4;        // clocks that a live code may wait behind changes of pol
    localparam int  PLAN       = 12000;    // room for the directed pulses
    localparam real TIMEOUT    = 1.0e7;    // ns, far beyond the 2.4 ms that the sequences take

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

    // SCOREBOARD QUEUE
    // Every edge that the register takes pushes its live sample, a nonzero code with stby low,
    // with the edge's number and the directed pulse and phase that presented it. A reset
    // empties the register's history, and the queue with it.
    logic [8:0] owed_sample [$];
    int         owed_edge   [$];
    int         owed_pulse  [$];
    int         owed_phase  [$];
    int         edges          = 0;
    int         owed_at_edge   = 0;
    int         stimulus_pulse = -1;
    int         stimulus_phase = 0;

    always @(negedge rst_n) begin
        released_edges = 0;
        model_therm    = '0;
        model_bin      = '0;
        model_code     = '0;
        model_stby_1   = 1'b0;
        model_stby_q   = 1'b0;
        owed_sample.delete();
        owed_edge.delete();
        owed_pulse.delete();
        owed_phase.delete();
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

                edges++;
                owed_at_edge = owed_sample.size();
                if (!stby && code != 8'd0) begin
                    owed_sample.push_back({pol, code});
                    owed_edge.push_back(edges);
                    owed_pulse.push_back(stimulus_pulse);
                    owed_phase.push_back(stimulus_phase);
                end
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

    // PULSE PLAN
    // Each directed pulse is a phase of `clocks` clocks at `level`, a gap of `gap` clocks at
    // code 0 with pol changing at the gap's sample `pol_at` (with the second phase's first code
    // when it equals `gap`), the second phase, then exactly REST clocks at code 0 in the
    // polarity that the next pulse rests in. stby is high at the gap's samples from
    // `gap_stby_from` up to but not including `gap_stby_to`, and likewise in the rest after
    // the pulse.
    int         plan_size = 0;
    logic       plan_rest_pol       [PLAN];
    logic       plan_first          [PLAN];
    logic [7:0] plan_level          [PLAN];
    int         plan_clocks         [PLAN];
    int         plan_gap            [PLAN];
    int         plan_pol_at         [PLAN];
    int         plan_gap_stby_from  [PLAN];
    int         plan_gap_stby_to    [PLAN];
    int         plan_rest_stby_from [PLAN];
    int         plan_rest_stby_to   [PLAN];

    task automatic add_pulse(input logic rest_pol, input logic first, input logic [7:0] level,
                             input int clocks, input int gap, input int pol_at,
                             input int gap_stby_from, input int gap_stby_to,
                             input int rest_stby_from, input int rest_stby_to);
        if (plan_size >= PLAN)
            $fatal(1, "the pulse plan holds at most %0d pulses", PLAN);
        plan_rest_pol[plan_size]       = rest_pol;
        plan_first[plan_size]          = first;
        plan_level[plan_size]          = level;
        plan_clocks[plan_size]         = clocks;
        plan_gap[plan_size]            = gap;
        plan_pol_at[plan_size]         = pol_at;
        plan_gap_stby_from[plan_size]  = gap_stby_from;
        plan_gap_stby_to[plan_size]    = gap_stby_to;
        plan_rest_stby_from[plan_size] = rest_stby_from;
        plan_rest_stby_to[plan_size]   = rest_stby_to;
        plan_size++;
    endtask

    function automatic string pulse_name(input int index);
        string name;
        name = $sformatf("pulse from rest at pol %b, pol %b first, code %0d, %0d clocks, gap %0d, pol at %0d",
                         plan_rest_pol[index], plan_first[index], plan_level[index], plan_clocks[index],
                         plan_gap[index], plan_pol_at[index]);
        if (plan_gap_stby_to[index] > plan_gap_stby_from[index])
            name = $sformatf("%s, stby in the gap from %0d to %0d", name,
                             plan_gap_stby_from[index], plan_gap_stby_to[index]);
        if (plan_rest_stby_to[index] > plan_rest_stby_from[index])
            name = $sformatf("%s, stby after it from %0d to %0d", name,
                             plan_rest_stby_from[index], plan_rest_stby_to[index]);
        return name;
    endfunction

    function automatic string describe_owner(input int index, input int phase);
        string which;
        if (index < 0)
            return "";
        which = "second";
        if (phase == 0)
            which = "first";
        return $sformatf(" (%s, %s phase)", pulse_name(index), which);
    endfunction

    // SCOREBOARD
    // Every live code that an edge takes must be loaded once, in order, with its polarity and
    // at most OWED clocks after that edge. Under host sequences that break the rest between
    // pulses, as the random ones do, the scoreboard counts the codes that the sequencer
    // dropped or loaded late and moves on to the code that it loaded.
    logic strict               = 1'b1;
    int   order_checks         = 0;
    int   random_dropped_codes = 0;

    // Loaded clocks of each directed pulse and the edges where its phases start and end
    int first_clocks  [PLAN];
    int second_clocks [PLAN];
    int first_sampled [PLAN];
    int first_loaded  [PLAN];
    int first_ended   [PLAN];
    int second_loaded [PLAN];

    task automatic order_failure(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("order failure at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic pop_owed();
        void'(owed_sample.pop_front());
        void'(owed_edge.pop_front());
        void'(owed_pulse.pop_front());
        void'(owed_phase.pop_front());
    endtask

    task automatic drop_owed();
        logic [8:0] lost;
        lost = owed_sample[0];
        if (strict)
            order_failure($sformatf("code %0d not loaded within %0d clocks of its edge%s", lost[7:0],
                                    OWED, describe_owner(owed_pulse[0], owed_phase[0])));
        else
            random_dropped_codes++;
        pop_owed();
    endtask

    task automatic take(input int now);
        int found;
        int pulse_index;
        checks++;
        order_checks++;

        while (owed_sample.size() > 0 && edges - owed_edge[0] > OWED)
            drop_owed();

        found = -1;
        for (int k = 0; k < owed_sample.size() && found < 0; k++)
            if (owed_sample[k] === {pol_q, 8'(now)})
                found = k;
        if (found < 0) begin
            order_failure($sformatf("code %0d with pol_q %b was loaded but not owed", now, pol_q));
            return;
        end
        repeat (found)
            drop_owed();

        pulse_index = owed_pulse[0];
        if (pulse_index >= 0) begin
            if (owed_phase[0] == 0) begin
                if (first_clocks[pulse_index] == 0) begin
                    first_sampled[pulse_index] = owed_edge[0];
                    first_loaded[pulse_index]  = edges;
                end
                first_clocks[pulse_index]++;
                first_ended[pulse_index] = edges;
            end else begin
                if (second_clocks[pulse_index] == 0)
                    second_loaded[pulse_index] = edges;
                second_clocks[pulse_index]++;
            end
        end
        pop_owed();
    endtask

    always @(posedge clk) begin
        int now;
        #1.0;
        now = output_code();
        if (rst_n === 1'b1 && now > 0)
            take(now);
    end

    // Codes still owed once a sequence has had its rest are failures in strict sequences and
    // dropped codes in the others. The short wait lets the last edge's code reach the scoreboard.
    task automatic close_scoreboard(input logic strict_next);
        #2.0;
        while (owed_sample.size() > 0)
            drop_owed();
        strict = strict_next;
    endtask

    // STANDBY MONITOR
    // Every clock whose edge sampled stby high with no live code owed holds code 0, as does
    // every clock with stby_q high, and stby_q rises only with code 0 in the clock before and
    // code 0 loaded at that edge. While pol stays 0, stby_q follows the model after the edge
    // and before the next one. A reset clears stby_q without an edge and is left out.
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
        if (sampled && owed_at_edge == 0)
            check_standby(now == 0, "code 0 in a clock whose edge sampled stby high with no code owed");
        if (stby_q === 1'b1)
            check_standby(now == 0, "code 0 while stby_q is high");
        if (model_on)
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
        if (model_on)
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
    task automatic present(input logic new_pol, input logic [7:0] new_code, input logic new_stby = 1'b0,
                           input int pulse_index = -1, input int phase = 0);
        @(negedge clk);
        pol            = new_pol;
        code           = new_code;
        stby           = new_stby;
        stimulus_pulse = pulse_index;
        stimulus_phase = phase;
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

    // DIRECTED PULSES
    // Each phase must keep its clocks. The gap between the phases may shrink below the one
    // presented only by the clocks that the first phase waited, and never below two clocks.
    task automatic run_plan();
        logic next_pol;
        settle(plan_rest_pol[0], REST);

        for (int p = 0; p < plan_size; p++) begin
            first_clocks[p]  = 0;
            second_clocks[p] = 0;

            repeat (plan_clocks[p])
                present(plan_first[p], plan_level[p], 1'b0, p, 0);
            for (int n = 0; n < plan_gap[p]; n++)
                present(n >= plan_pol_at[p] ? !plan_first[p] : plan_first[p], 8'd0,
                        n >= plan_gap_stby_from[p] && n < plan_gap_stby_to[p]);
            repeat (plan_clocks[p])
                present(!plan_first[p], plan_level[p], 1'b0, p, 1);

            next_pol = (p + 1 < plan_size) ? plan_rest_pol[p + 1] : 1'b0;
            for (int n = 0; n < REST; n++)
                present(next_pol, 8'd0, n >= plan_rest_stby_from[p] && n < plan_rest_stby_to[p]);
        end
        settle(1'b0, REST);

        for (int p = 0; p < plan_size; p++) begin
            int gap_clocks, first_delay;
            gap_clocks  = second_loaded[p] - first_ended[p] - 1;
            first_delay = first_loaded[p] - first_sampled[p];
            check(first_clocks[p] == plan_clocks[p],
                  $sformatf("%s: first phase %0d clocks", pulse_name(p), first_clocks[p]));
            check(second_clocks[p] == plan_clocks[p],
                  $sformatf("%s: second phase %0d clocks", pulse_name(p), second_clocks[p]));
            check(gap_clocks >= 2 && gap_clocks >= plan_gap[p] - first_delay,
                  $sformatf("%s: gap %0d clocks after a first phase %0d clocks late",
                            pulse_name(p), gap_clocks, first_delay));
        end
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
        settle(1'b0, REST);
        step(1'b0, 8'd200, 1'b0, 200, "sink code");
        step(1'b1, 8'd77,  1'b0, 0,   "code 0 with the old polarity at the change");
        step(1'b1, 8'd78,  1'b1, 0,   "pol_q moves one clock after code 0");
        step(1'b1, 8'd79,  1'b1, 77,  "first source code");
        step(1'b1, 8'd0,   1'b1, 78,  "second source code");
        step(1'b1, 8'd0,   1'b1, 79,  "third source code");
        step(1'b1, 8'd0,   1'b1, 0,   "code 0 after the source codes");
        step(1'b1, 8'd0,   1'b1, 0,   "code 0 with both owed clocks paid back");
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
        step(1'b1, 8'd0,  1'b1, 0,   "code 0 with the owed clock paid back");
        step(1'b1, 8'd42, 1'b1, 42,  "source code without delay");

        // Equal phases, each order, from rest in either polarity, with pol at every place in
        // the gap, and stby from the first, second or third clock of the rest after the pulse
        for (int l = 0; l < 3; l++)
            for (int c = 0; c < 3; c++)
                for (int gap = 0; gap <= 4; gap++)
                    for (int at = 0; at <= gap; at++)
                        for (int first = 0; first < 2; first++)
                            for (int rest = 0; rest < 2; rest++) begin
                                add_pulse(1'(rest), 1'(first), shape_level(l), shape_clocks(c), gap, at, 0, 0, 0, 0);
                                for (int from = 0; from < 3; from++)
                                    for (int to = from + 1; to <= REST; to++)
                                        add_pulse(1'(rest), 1'(first), shape_level(l), shape_clocks(c), gap, at,
                                                  0, 0, from, to);
                            end

        // Standby inside the gap, at every place of pol and of the standby window
        for (int l = 0; l < 3; l++)
            for (int c = 0; c < 3; c++)
                for (int gap = 1; gap <= 4; gap++)
                    for (int at = 0; at <= gap; at++)
                        for (int from = 0; from < gap; from++)
                            for (int to = from + 1; to <= gap; to++)
                                for (int first = 0; first < 2; first++)
                                    for (int rest = 0; rest < 2; rest++)
                                        add_pulse(1'(rest), 1'(first), shape_level(l), shape_clocks(c), gap, at,
                                                  from, to, 0, 0);

        run_plan();
        close_scoreboard(1'b0);

        // pol toggling every clock, at code 0, at full scale and at random codes
        for (int kind = 0; kind < 3; kind++) begin
            settle(1'b0, 2 * REST);
            for (int n = 0; n < 40; n++)
                present(1'(n % 2 == 0), kind == 0 ? 8'd0 : kind == 1 ? 8'd255 : 8'($random(seed)));
            settle(1'b0, 2 * REST);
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
        settle(1'b0, 2 * REST);
        close_scoreboard(1'b1);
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

        // Standby during the hold clock of a polarity change waits for the owed code, and its
        // two clocks pay back the delay as one clock at code 0
        step(1'b0, 8'd70, 1'b0, 70, "sink code");
        step(1'b1, 8'd71, 1'b0, 0,  "code 0 with the old polarity");
        standby_step(1'b1, 1'b1, 8'd72, 1'b0, 1'b1, 0,  "pol_q moves at a standby entry in the hold clock");
        standby_step(1'b1, 1'b1, 8'd73, 1'b0, 1'b1, 71, "the owed source code loads before standby");
        standby_step(1'b0, 1'b1, 8'd74, 1'b0, 1'b1, 0,  "both standby clocks load as one at code 0");
        step(1'b1, 8'd75, 1'b1, 74, "source code one clock late after standby");
        step(1'b1, 8'd0,  1'b1, 75, "source code one clock late");
        step(1'b1, 8'd0,  1'b1, 0,  "code 0 with the owed clock paid back");
        step(1'b1, 8'd76, 1'b1, 76, "source code without delay");

        // Standby while two sink codes wait, released with a nonzero live code
        step(1'b0, 8'd80, 1'b1, 0,  "code 0 with the old polarity");
        step(1'b0, 8'd81, 1'b0, 0,  "pol_q moves, two sink codes wait");
        step(1'b0, 8'd82, 1'b0, 80, "sink code two clocks late");
        step(1'b0, 8'd83, 1'b0, 81, "sink code two clocks late");
        standby_step(1'b1, 1'b0, 8'd84, 1'b0, 1'b0, 82, "standby waits behind owed code 82");
        standby_step(1'b1, 1'b0, 8'd85, 1'b0, 1'b0, 83, "standby waits behind owed code 83");
        standby_step(1'b1, 1'b0, 8'd86, 1'b0, 1'b0, 0,  "standby loads code 0 with the owed clocks paid back");
        standby_step(1'b1, 1'b0, 8'd87, 1'b1, 1'b0, 0,  "stby_q rises one edge later");
        standby_step(1'b0, 1'b0, 8'd88, 1'b0, 1'b0, 88, "live sink code at the exit");
        step(1'b0, 8'd89, 1'b0, 89, "sink code without delay after standby");

        // stby and pol changing at the same edge, on entry and on exit
        standby_step(1'b1, 1'b1, 8'd120, 1'b0, 1'b0, 0,   "entry with a change: code 0 with the old polarity");
        standby_step(1'b1, 1'b1, 8'd121, 1'b1, 1'b1, 0,   "entry with a change: pol_q moves with stby_q");
        standby_step(1'b1, 1'b0, 8'd122, 1'b1, 1'b0, 0,   "pol_q follows pol at the next edge in standby");
        standby_step(1'b1, 1'b1, 8'd123, 1'b1, 1'b1, 0,   "pol_q follows pol back in standby");
        standby_step(1'b0, 1'b0, 8'd124, 1'b0, 1'b0, 0,   "exit with a change: pol_q moves as stby_q falls");
        standby_step(1'b0, 1'b0, 8'd125, 1'b0, 1'b0, 124, "exit with a change: live code one clock late");
        standby_step(1'b0, 1'b0, 8'd0,   1'b0, 1'b0, 125, "sink code one clock late");
        standby_step(1'b0, 1'b0, 8'd0,   1'b0, 1'b0, 0,   "code 0 with the owed clock paid back");
        standby_step(1'b0, 1'b0, 8'd126, 1'b0, 1'b0, 126, "sink code without delay");

        // One-clock standby with a change at the same edge
        standby_step(1'b1, 1'b1, 8'd130, 1'b0, 1'b0, 0,   "one-clock standby with a change loads code 0");
        standby_step(1'b0, 1'b1, 8'd131, 1'b0, 1'b1, 0,   "pol_q moves after the hold clock");
        standby_step(1'b0, 1'b1, 8'd132, 1'b0, 1'b1, 131, "source code one clock late");
        standby_step(1'b0, 1'b1, 8'd0,   1'b0, 1'b1, 132, "source code one clock late");
        standby_step(1'b0, 1'b1, 8'd0,   1'b0, 1'b1, 0,   "code 0 with the owed clock paid back");
        standby_step(1'b0, 1'b1, 8'd133, 1'b0, 1'b1, 133, "source code without delay");

        // Random pol, stby and codes, held for one to four clocks, with the monitors alone
        close_scoreboard(1'b0);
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
        settle(1'b1, 2 * REST);
        close_scoreboard(1'b1);
        step(1'b1, 8'd60, 1'b1, 60, "source code");
        reset_with_source();
        settle(1'b0, REST);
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
        settle(1'b0, REST);
        close_scoreboard(1'b1);

        $display("polarity_moves = %0d", pol_moves);
        $display("directed_pulses = %0d", plan_size);
        $display("order_checks = %0d", order_checks);
        $display("random_dropped_codes = %0d", random_dropped_codes);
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
