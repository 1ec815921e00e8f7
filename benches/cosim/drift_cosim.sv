`timescale 1ns/1ps

// din  = {latch_n, latch_p, hold, held[5:0], dec_n, dec_p, pd, clk}
// dout = {tick, strobe, dac[9:0], short, trim, comp_clk, cal[5:0], ready}
// d_cosim lists each vector from its most significant bit
// built with Verilator, not Icarus: the bench runs one transient at each temperature,
// and Icarus runs once in a process.
// The sequencer calibrates as in the macro. From ready on, or from reset release when hold
// is high, the comparator is clocked every cycle but while a result is held, and a trip
// search runs on the input at the sequencer's code (held, when hold is high), then at
// code 32; dac drives the bench's input source and strobe marks each result.
module drift_cosim (
    input  logic [12:0] din,
    output logic [21:0] dout
);

    logic       clk, pd, dec_p, dec_n, hold, latch_p, latch_n;
    logic [5:0] held;
    assign {latch_n, latch_p, hold, held, dec_n, dec_p, pd, clk} = din;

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

    // settings: the calibrated or held code, then code 32
    localparam logic [1:0] SETTINGS = 2'd2;
    localparam logic [3:0] LAST_BIT = 4'd10;
    localparam logic [3:0] LAST_STEP = 4'd12;

    logic       forcing;
    logic [1:0] setting;
    logic [3:0] step;
    logic [9:0] code;
    logic [9:0] dac;
    logic       strobe;
    logic [5:0] forced_cal;

    assign forced_cal = setting == 2'd0 ? (hold ? held : sequencer_cal) : 6'd32;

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
            forcing <= hold || ready;

    always_ff @(negedge clk or posedge pd)
        if (pd || !forcing) begin
            setting <= 2'd0;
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
                setting <= setting + 2'd1;
                dac     <= 10'd512;
            end
        end

    // no decision while a result is held
    logic comp_clk;
    assign comp_clk = forcing ? clk & !strobe : sequencer_comp_clk;

    // tick makes ngspice step 250 ps through each decision that counts (the calibration
    // and the searches) until the latch has decided
    logic counts;
    logic tick = 1'b0;
    assign counts = forcing ? step >= 4'd1 && step <= LAST_BIT && setting < SETTINGS : sequencer_short;
    always @(posedge comp_clk)
        if (counts) begin
            for (int i = 0; i < 80 && !(latch_p || latch_n); i++)
                #0.25 tick = ~tick;
            repeat (3) #0.25 tick = ~tick;
        end

    // every output low once done: the Verilator shim keeps its last outputs between
    // transients, and ngspice starts each transient with them low
    logic done;
    assign done = forcing && setting == SETTINGS;

    assign dout = done ? 22'd0 : {tick, strobe, dac,
                   forcing ? 1'b0 : sequencer_short,
                   forcing ? 1'b0 : sequencer_trim,
                   comp_clk,
                   forcing ? forced_cal : sequencer_cal,
                   ready};

endmodule
