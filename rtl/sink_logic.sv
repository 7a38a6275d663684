// Switch code, polarity and standby register of the DAC with its thermometer decoder.
module sink_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pol,
    input  logic        stby,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin,
    output logic        pol_q,
    output logic        stby_q
);

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       sync_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign sync_rst_n = reset_sync[1];

    // POLARITY SEQUENCER
    // A polarity change loads code 0 with the old polarity, moves pol_q at the next
    // edge with the code still 0, and loads the new code one edge later. Samples of
    // {stby, pol, code} that arrive meanwhile wait in a history of DEPTH samples and are
    // loaded in turn, so a phase is delayed and keeps all its clocks, and a standby waits
    // behind the codes still owed.
    localparam int DEPTH    = 4;
    localparam int LAG_BITS = $clog2(DEPTH + 1);

    logic [9:0]            sample;
    logic [DEPTH-1:0][9:0] history;
    logic [DEPTH:0][9:0]   queued;
    logic [DEPTH:0]        queued_blank;
    logic [LAG_BITS-1:0]   lag, lag_next, head_index;
    logic [9:0]            head;
    logic                  head_stby, head_pol, head_blank;
    logic [7:0]            head_code;
    logic                  run;
    logic                  hold, hold_next;
    logic                  stby_1;
    logic                  cleared;
    logic                  pol_next;
    logic [7:0]            code_next;

    assign sample = {stby, pol, code};

    assign queued = {history, sample};

    for (genvar k = 0; k <= DEPTH; k++) begin : blank_flags
        assign queued_blank[k] = queued[k][9] || queued[k][7:0] == '0;
    end

    // A head at code 0 or in standby moves on to the last sample of its run of such samples,
    // which pays back the clocks that earlier changes owe. Each run keeps one clock, and two
    // around a change of polarity.
    always_comb begin
        head_index = lag;
        run        = 1'b1;
        for (int k = DEPTH; k >= 0; k--) begin
            if (k <= lag) begin
                run = run && queued_blank[k];
                if (run)
                    head_index = LAG_BITS'(k);
            end
        end
    end

    assign head = queued[head_index];
    assign {head_stby, head_pol, head_code} = head;
    assign head_blank = queued_blank[head_index];

    // The register has held code 0 for a clock after a hold or after loading a standby
    // sample, and pol_q may then move at once.
    //
    // When stby and pol change at the same edge on entry, pol_q moves one edge later with
    // stby_q, because the clock before held a live code. When they change at the same edge
    // on exit, pol_q moves at that edge as stby_q falls and the live code waits one clock,
    // because P4 needs code 0 in the clock after a pol_q move.
    assign cleared = hold || stby_1;

    // A live head that meets a change waits for it. With the history full it is dropped,
    // which a host that leaves five clocks at code 0 or in standby between pulses never reaches.
    always_comb begin
        code_next = head_stby ? '0 : head_code;
        pol_next  = pol_q;
        hold_next = 1'b0;
        lag_next  = head_index;

        if (head_pol != pol_q) begin
            code_next = '0;
            if (cleared)
                pol_next = head_pol;
            else
                hold_next = 1'b1;
            if (!head_blank && head_index != LAG_BITS'(DEPTH))
                lag_next = head_index + 1'b1;
        end
    end

    // stby_q resets low, so the bias runs through reset as it did before standby existed,
    // and a bench or a host that never drives STBY needs no wake after the release.
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            history <= '0;
            lag     <= '0;
            hold    <= 1'b0;
            stby_1  <= 1'b0;
            pol_q   <= 1'b0;
            stby_q  <= 1'b0;
        end else begin
            history <= {history[DEPTH-2:0], sample};
            lag     <= lag_next;
            hold    <= hold_next;
            stby_1  <= head_stby;
            pol_q   <= pol_next;
            stby_q  <= head_stby && stby_1;
        end
    end

    // THERMOMETER DECODER
    logic [3:0]  therm_code;
    logic [14:0] therm_next;

    assign therm_code = code_next[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            therm_next[i] = (therm_code > 4'(i));
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_next;
            bin   <= code_next[3:0];
        end
    end

endmodule
