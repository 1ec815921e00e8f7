`timescale 1ns/1ps

// ngspice's icarus shim loses events on an output vector wider than 32 bits,
// so the outputs leave in two vectors, each listed from its most significant bit
module sequencer_cosim (
    input  logic [3:0]  din,
    output logic [27:0] controls,
    output logic [29:0] results
);

    sequencer sequencer (
        .clk(din[0]), .pd(din[1]), .dec_p(din[2]), .dec_n(din[3]),
        .sample(controls[27]), .short(controls[26]), .trim(controls[25]), .comp_clk(controls[24]),
        .cal(controls[23:18]), .dn_p(controls[17:9]), .up_p(controls[8:0]),
        .dn_n(results[29:21]), .up_n(results[20:12]), .data(results[11:2]),
        .valid(results[1]), .ready(results[0])
    );

endmodule
