// Single-vector wrapper of sink_logic for the ngspice d_cosim model.
`timescale 1ns / 1ps

module sink_cosim (
    input  logic [11:0] controls,  // {rst_n, clk, pol, stby, code[7:0]}
    output logic [20:0] switches   // {pol_q, stby_q, therm[14:0], bin[3:0]}
);

    sink_logic core (
        .clk    (controls[10]),
        .rst_n  (controls[11]),
        .pol    (controls[9]),
        .stby   (controls[8]),
        .code   (controls[7:0]),
        .therm  (switches[18:4]),
        .bin    (switches[3:0]),
        .pol_q  (switches[20]),
        .stby_q (switches[19])
    );

endmodule
