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
    // {pol, code} that arrive meanwhile wait in a two-deep history and are loaded late,
    // so a phase is delayed and keeps all its clocks. Pairs of zero samples at the head
    // are then dropped until the register loads the live sample again.
    logic [8:0] sample, sample_1, sample_2;
    logic [8:0] head, behind;
    logic       head_pol, behind_pol;
    logic [7:0] head_code, behind_code;
    logic [1:0] lag, lag_next;
    logic       hold, hold_next;
    logic       stby_1;
    logic       cleared;
    logic       pol_next;
    logic [7:0] code_next;

    assign sample = {pol, code};

    always_comb begin
        case (lag)
            2'd1:    begin head = sample_1; behind = sample;   end
            2'd2:    begin head = sample_2; behind = sample_1; end
            default: begin head = sample;   behind = sample;   end
        endcase
    end

    assign {head_pol, head_code}     = head;
    assign {behind_pol, behind_code} = behind;

    // The register has held code 0 for a clock after a hold or after an edge that sampled
    // stby high, and pol_q may then move at once.
    assign cleared = hold || stby_1;

    // With two clocks already owed, a further wait drops the head sample. Only a host
    // that changes polarity again before four clocks at code 0 gets there.
    //
    // A sampled stby loads code 0 and empties the history, so pol_q follows the live pol.
    // When stby and pol change at the same edge on entry, pol_q moves one edge later with
    // stby_q, because the clock before held a live code. When they change at the same edge
    // on exit, pol_q moves at that edge as stby_q falls and the new code waits one clock,
    // because P4 needs code 0 in the clock after a pol_q move. That phase is delayed by one
    // clock and keeps all its clocks.
    always_comb begin
        code_next = head_code;
        pol_next  = pol_q;
        hold_next = 1'b0;
        lag_next  = lag;

        if (stby) begin
            code_next = '0;
            lag_next  = '0;
            if (pol != pol_q) begin
                if (cleared)
                    pol_next = pol;
                else
                    hold_next = 1'b1;
            end
        end else if (head_pol != pol_q) begin
            code_next = '0;
            if (cleared)
                pol_next = head_pol;
            else
                hold_next = 1'b1;
            if (head_code != '0 && lag != 2'd2)
                lag_next = lag + 2'd1;
        end else if (lag != 2'd0 && head_code == '0 && behind_code == '0 && behind_pol == pol_q) begin
            lag_next = lag - 2'd1;
        end
    end

    // stby_q resets low, so the bias runs through reset as it did before standby existed,
    // and a bench or a host that never drives STBY needs no wake after the release.
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            sample_1 <= '0;
            sample_2 <= '0;
            lag      <= '0;
            hold     <= 1'b0;
            stby_1   <= 1'b0;
            pol_q    <= 1'b0;
            stby_q   <= 1'b0;
        end else begin
            sample_1 <= sample;
            sample_2 <= sample_1;
            lag      <= lag_next;
            hold     <= hold_next;
            stby_1   <= stby;
            pol_q    <= pol_next;
            stby_q   <= stby && stby_1;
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
