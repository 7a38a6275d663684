// Single-vector wrapper of sink_logic for the ngspice d_cosim model.
`timescale 1ns / 1ps

module sink_cosim (
    input  logic [9:0]  controls,  // {rst_n, clk, code[7:0]}
    output logic [18:0] switches   // {therm[14:0], bin[3:0]}
);

    sink_logic core (
        .clk   (controls[8]),
        .rst_n (controls[9]),
        .code  (controls[7:0]),
        .therm (switches[18:4]),
        .bin   (switches[3:0])
    );

endmodule
