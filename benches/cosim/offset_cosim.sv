`timescale 1ns/1ps

// din  = {latch_n, latch_p, measure, dec_n, dec_p, pd, clk}
// dout = {span[4:0], ordered, bracketed, fine, wide, tick, strobe, dac[9:0], short, trim,
//         comp_clk, cal[5:0], ready}
// d_cosim lists each vector from its most significant bit
// The sequencer calibrates and converts as in the macro. Once measure is high, the
// comparator is clocked every cycle but while a result is held, and a trip search runs
// on the input for each forced setting below; dac drives the bench's input source and
// strobe marks each result. Each search ends with one decision on either side of its
// result. While a result is held, dac is the lower of the highest code decided low and the
// lowest decided high, span their distance (at most 31), ordered is high if every low lies
// below every high, and bracketed if both kinds were decided.
module offset_cosim (
    input  logic [6:0]  din,
    output logic [30:0] dout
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

    // settings: the code that the wake-up search chose on a four times finer input range,
    // code 32, its neighbour, code 32 with trim, then the bank's ends on a four times wider one
    localparam logic [2:0] SETTINGS = 3'd6;
    localparam logic [3:0] LAST_BIT = 4'd10;
    localparam logic [3:0] CHECK_LOW = 4'd11;
    localparam logic [3:0] CHECK_HIGH = 4'd12;
    localparam logic [3:0] LAST_STEP = 4'd14;

    logic       forcing;
    logic [2:0] setting;
    logic [3:0] step;
    logic [9:0] code;
    logic [9:0] dac;
    logic       strobe;
    logic [5:0] forced_cal;
    logic       forced_trim;
    logic       have_low;
    logic       have_high;
    logic [9:0] highest_low;
    logic [9:0] lowest_high;
    logic       bracketed;
    logic       ordered;
    logic [4:0] span;

    always_comb
        case (setting)
            3'd0: {forced_cal, forced_trim} = {sequencer_cal, 1'b0};
            3'd1: {forced_cal, forced_trim} = {6'd32, 1'b0};
            3'd2: {forced_cal, forced_trim} = {6'd33, 1'b0};
            3'd3: {forced_cal, forced_trim} = {6'd32, 1'b1};
            3'd4: {forced_cal, forced_trim} = {6'd0, 1'b0};
            default: {forced_cal, forced_trim} = {6'd63, 1'b0};
        endcase

    // trip search: one settling cycle, ten bits, a decision at the result and one a step
    // above it, two cycles holding the result; a bit stays set when the comparator finds the
    // input below its trip point
    logic [9:0] bit_weight;
    logic [9:0] code_next;
    assign bit_weight = 10'd512 >> (step - 4'd1);
    assign code_next  = dec_p ? code & ~bit_weight : code;

    // every decision of a search, the two checks too, on the code that dac held
    logic       deciding;
    logic       have_low_next;
    logic       have_high_next;
    logic [9:0] highest_low_next;
    logic [9:0] lowest_high_next;
    logic [9:0] region_low;
    logic [9:0] region_width;
    assign deciding         = step >= 4'd1 && step <= CHECK_HIGH;
    assign have_low_next    = have_low || deciding && !dec_p;
    assign have_high_next   = have_high || deciding && dec_p;
    assign highest_low_next = deciding && !dec_p && (!have_low || dac > highest_low) ? dac : highest_low;
    assign lowest_high_next = deciding && dec_p && (!have_high || dac < lowest_high) ? dac : lowest_high;
    assign region_low       = highest_low_next < lowest_high_next ? highest_low_next : lowest_high_next;
    assign region_width     = highest_low_next < lowest_high_next ? lowest_high_next - highest_low_next
                                                                  : highest_low_next - lowest_high_next;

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
            have_low    <= 1'b0;
            have_high   <= 1'b0;
            highest_low <= 10'd0;
            lowest_high <= 10'd0;
            bracketed   <= 1'b0;
            ordered     <= 1'b0;
            span        <= 5'd0;
        end else if (setting < SETTINGS) begin
            step        <= step == LAST_STEP ? 4'd0 : step + 4'd1;
            have_low    <= step == 4'd0 ? 1'b0 : have_low_next;
            have_high   <= step == 4'd0 ? 1'b0 : have_high_next;
            highest_low <= highest_low_next;
            lowest_high <= lowest_high_next;
            if (step == 4'd0) begin
                code <= 10'd512;
                dac  <= 10'd512;
            end else if (step < LAST_BIT) begin
                code <= code_next | bit_weight >> 1;
                dac  <= code_next | bit_weight >> 1;
            end else if (step == LAST_BIT) begin
                code <= code_next;
                dac  <= code_next;
            end else if (step == CHECK_LOW) begin
                dac <= code + 10'd1;
            end else if (step == CHECK_HIGH) begin
                bracketed <= have_low_next && have_high_next;
                ordered   <= highest_low_next < lowest_high_next;
                span      <= region_width > 10'd31 ? 5'd31 : region_width[4:0];
                dac       <= region_low;
                strobe    <= 1'b1;
            end else if (step == LAST_STEP) begin
                strobe  <= 1'b0;
                setting <= setting + 3'd1;
                dac     <= 10'd512;
            end
        end

    // no decision while a result is held
    logic comp_clk;
    assign comp_clk = forcing ? clk & !strobe : sequencer_comp_clk;

    // tick makes ngspice step 250 ps through each decision that counts (the search, and
    // from ready on) until the latch has decided: with its own steps the trip point moves
    // by tenths of a millivolt
    logic counts;
    logic tick = 1'b0;
    assign counts = forcing ? step >= 4'd1 && step <= CHECK_HIGH && setting < SETTINGS : sequencer_short || ready;
    always @(posedge comp_clk)
        if (counts) begin
            for (int i = 0; i < 80 && !(latch_p || latch_n); i++)
                #0.25 tick = ~tick;
            repeat (3) #0.25 tick = ~tick;
        end

    logic wide;
    logic fine;
    assign wide = forcing && setting >= 3'd4;
    assign fine = forcing && setting == 3'd0;

    assign dout = {span, ordered, bracketed, fine, wide, tick, strobe, dac,
                   forcing ? 1'b0 : sequencer_short,
                   forcing ? forced_trim : sequencer_trim,
                   comp_clk,
                   forcing ? forced_cal : sequencer_cal,
                   ready};

endmodule
