// Power-up and reset release test of sink_logic, counting unknown outputs.
`timescale 1ns / 1ps

module sink_logic_reset_tb;

    localparam real PERIOD       = 10.0;
    localparam int  RELEASES     = 12;
    localparam int  CODE_SEED    = 5381;
    localparam real ASSERT_AT    = 23.0;   // after two clock edges with rst_n unknown
    localparam real CODES_FROM   = 30.0;
    localparam real FIRST_EDGE   = 65.0;
    localparam real REASSERT_AT  = 188.7;  // in the high phase after the edge at 185 ns
    localparam real SECOND_EDGE  = 225.0;
    localparam real END_AT       = 350.0;
    localparam real SAMPLE_STEP  = 0.1;

    // RELEASE OFFSETS
    // Two trials release rst_n exactly on the edge. The clock is driven by a nonblocking
    // assignment, so a blocking release in the same time step lands ahead of the edge and
    // one made after waiting for the edge lands behind it, which gives both outcomes of the race.
    function automatic real release_offset(input int index);
        case (index)
            0:       return -3.0;
            1:       return -1.0;
            2:       return -0.5;
            3:       return -0.1;
            4:       return -0.001;
            5:       return 0.0;
            6:       return 0.0;
            7:       return 0.001;
            8:       return 0.1;
            9:       return 0.5;
            10:      return 1.0;
            default: return 3.0;
        endcase
    endfunction

    function automatic bit behind_edge(input int index);
        return index == 6;
    endfunction

    // CLOCK, CODES, POLARITY AND STANDBY
    logic       clk = 1'b0;
    logic       pol;              // unknown, like the code, until the first falling edge after assertion
    logic       stby;             // unknown in the same way
    logic [7:0] code;
    logic       finished = 1'b0;

    always #(PERIOD / 2) clk <= ~clk;

    initial begin : codes
        int seed;
        seed = CODE_SEED;
        #(CODES_FROM);
        forever begin
            {stby, pol, code} = 10'($random(seed));
            @(negedge clk);
        end
    end

    // TRIALS
    // Each trial is its own sink_logic, so every release offset starts from power-up.
    // Outputs are sampled every 100 ps from 100 ps after rst_n first falls to the end,
    // which allows the zero-delay asynchronous clear one sample step to propagate.
    int unknowns [RELEASES];
    int samples  [RELEASES];

    for (genvar i = 0; i < RELEASES; i++) begin : trial
        logic        rst_n;       // unknown from power-up
        wire  [14:0] therm;
        wire  [3:0]  bin;
        wire         pol_q;
        wire         stby_q;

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

        task automatic release_at(input real edge_time);
            if (behind_edge(i)) begin
                #(edge_time - $realtime - 1.0);
                @(posedge clk);
                rst_n <= 1'b1;
            end else begin
                #(edge_time + release_offset(i) - $realtime);
                rst_n = 1'b1;
            end
        endtask

        initial begin : reset_sequence
            #(ASSERT_AT);
            rst_n = 1'b0;
            release_at(FIRST_EDGE);

            #(REASSERT_AT - $realtime);
            rst_n = 1'b0;
            release_at(SECOND_EDGE);
        end

        initial begin : sampling
            logic [20:0] outputs;
            unknowns[i] = 0;
            samples[i]  = 0;
            #(ASSERT_AT + SAMPLE_STEP);
            while (!finished) begin
                outputs = {stby_q, pol_q, therm, bin};
                for (int b = 0; b < 21; b++) begin
                    samples[i]++;
                    if ($isunknown(outputs[b]))
                        unknowns[i]++;
                end
                #(SAMPLE_STEP);
            end
        end
    end

    // REPORT
    initial begin : report
        int total, checked;
        #(END_AT);
        finished = 1'b1;
        #(2 * SAMPLE_STEP);

        total   = 0;
        checked = 0;
        for (int i = 0; i < RELEASES; i++) begin
            if (behind_edge(i))
                $display("release %6.3f ns from the clock edge, behind it: %0d unknown of %0d output bits sampled",
                         release_offset(i), unknowns[i], samples[i]);
            else
                $display("release %6.3f ns from the clock edge: %0d unknown of %0d output bits sampled",
                         release_offset(i), unknowns[i], samples[i]);
            total   += unknowns[i];
            checked += samples[i];
        end

        $display("reset_checks = %0d", checked);
        $display("reset_unknowns = %0d", total);
        $finish(0);
    end

endmodule
