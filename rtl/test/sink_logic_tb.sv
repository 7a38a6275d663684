// Self-checking testbench of sink_logic against its own model of the decoder and register.
`timescale 1ns / 1ps

module sink_logic_tb;

    localparam real PERIOD     = 10.0;
    localparam int  CODES      = 256;
    localparam int  SHOWN      = 20;       // mismatches printed in full
    localparam int  CODE_SEED  = 7321;
    localparam int  RESET_SEED = 4099;
    localparam real TIMEOUT    = 100000.0; // ns, far beyond the 7.7 us that the sequences take

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  code = '0;
    logic [14:0] therm;
    logic [3:0]  bin;

    sink_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .bin   (bin)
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
    int checks   = 0;
    int failures = 0;

    task automatic compare(input string where);
        logic [18:0] seen, expected;
        seen     = {therm, bin};
        expected = {model_therm, model_bin};
        for (int b = 0; b < 19; b++) begin
            checks++;
            if (seen[b] !== expected[b])
                failures++;
        end
        if (seen !== expected) begin
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns %s: rst_n %b, therm %b bin %b, expected therm %b bin %b from code %0d",
                         $realtime, where, rst_n, therm, bin, model_therm, model_bin, model_code);
        end
    endtask

    // Outputs are compared 1 ns after each rising edge and again 1 ns before the next one,
    // after the code has changed on the falling edge, so a transparent register also fails.
    always @(posedge clk) begin
        #1.0 compare("after the edge");
        #(PERIOD - 2.0) compare("before the next edge");
    end

    // RANDOM RESETS
    // rst_n is asserted and released between 2.0 and 8.5 ns after a rising edge, clear of the
    // sample points. Releases near the edge are the reset test's job.
    logic running = 1'b0;
    int   resets  = 0;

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
    end

    // SEQUENCES
    logic [7:0] order [CODES];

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

        $display("bench_resets = %0d", resets);
        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish(0);
    end

endmodule
