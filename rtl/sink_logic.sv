// Switch code register of the sink DAC with its thermometer decoder.
module sink_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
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

    // THERMOMETER DECODER
    logic [3:0]  therm_code;
    logic [14:0] therm_next;

    assign therm_code = code[7:4];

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
            bin   <= code[3:0];
        end
    end

endmodule
