`timescale 1ns/1ps

// din  = {latch_n, latch_p, measure, dec_n, dec_p, pd, clk}
// dout = {shorted, tick, strobe, dac[9:0], short, trim, comp_clk, cal[5:0], ready}
// d_cosim lists each vector from its most significant bit
// The sequencer calibrates as in the macro. Once measure is high, the comparator is clocked
// every cycle but while a result is held, at the sequencer's code with trim high, and a trip
// search runs for each setting: inputs driven (short low), then shorted (short high), twice;
// dac drives the bench's searched source, shorted says which source, strobe marks each result.
module kick_cosim (
    input  logic [6:0]  din,
    output logic [22:0] dout
);

    logic clk, pd, dec_p, dec_n, measure, latch_p, latch_n;
    assign {latch_n, latch_p, measure, dec_n, dec_p, pd, clk} = din;

    logic       sequencer_short;
    logic       sequencer_trim;
    logic       sequencer_comp_clk;
    logic [5:0] sequencer_cal;
    logic       ready;

    sequencer sequencer (
        .clk(clk), .pd(pd), .dec_p(dec_p), .dec_n(dec_n),
        .sample(), .short(sequencer_short), .trim(sequencer_trim), .comp_clk(sequencer_comp_clk),
        .cal(sequencer_cal), .dn_p(), .up_p(), .dn_n(), .up_n(), .data(), .valid(), .ready(ready)
    );

    // settings: driven, shorted, driven, shorted
    localparam logic [2:0] SETTINGS = 3'd4;
    localparam logic [3:0] LAST_BIT = 4'd10;
    localparam logic [3:0] LAST_STEP = 4'd12;

    logic       forcing;
    logic [2:0] setting;
    logic [3:0] step;
    logic [9:0] code;
    logic [9:0] dac;
    logic       strobe;

    // trip search: one settling cycle, ten bits, two cycles holding the result;
    // a bit stays set when the comparator finds the input below its trip point
    logic [9:0] bit_weight;
    logic [9:0] code_next;
    assign bit_weight = 10'd512 >> (step - 4'd1);
    assign code_next  = dec_p ? code & ~bit_weight : code;

    always_ff @(negedge clk or posedge pd)
        if (pd)
            forcing <= 1'b0;
        else
            forcing <= measure;

    always_ff @(negedge clk or posedge pd)
        if (pd || !forcing) begin
            setting <= 3'd0;
            step    <= 4'd0;
            code    <= 10'd512;
            dac     <= 10'd512;
            strobe  <= 1'b0;
        end else if (setting < SETTINGS) begin
            step <= step == LAST_STEP ? 4'd0 : step + 4'd1;
            if (step == 4'd0) begin
                code <= 10'd512;
                dac  <= 10'd512;
            end else if (step < LAST_BIT) begin
                code <= code_next | bit_weight >> 1;
                dac  <= code_next | bit_weight >> 1;
            end else if (step == LAST_BIT) begin
                code   <= code_next;
                dac    <= code_next;
                strobe <= 1'b1;
            end else if (step == LAST_STEP) begin
                strobe  <= 1'b0;
                setting <= setting + 3'd1;
                dac     <= 10'd512;
            end
        end

    logic searching;
    assign searching = forcing && setting < SETTINGS;

    logic shorted;
    assign shorted = searching && setting[0];

    // no decision while a result is held or after the last search
    logic comp_clk;
    assign comp_clk = forcing ? clk & !strobe & searching : sequencer_comp_clk;

    // tick makes ngspice step 250 ps through each decision that counts (the wake-up search and
    // the trip searches) until the latch has decided
    logic counts;
    logic tick = 1'b0;
    assign counts = forcing ? searching && step <= LAST_BIT : sequencer_short;
    always @(posedge comp_clk)
        if (counts) begin
            for (int i = 0; i < 80 && !(latch_p || latch_n); i++)
                #0.25 tick = ~tick;
            repeat (3) #0.25 tick = ~tick;
        end

    assign dout = {shorted, tick, strobe, dac,
                   forcing ? shorted : sequencer_short,
                   forcing ? 1'b1 : sequencer_trim,
                   comp_clk,
                   sequencer_cal,
                   ready};

endmodule
