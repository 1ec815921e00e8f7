`timescale 1ns/1ps

// integrated clock gate: the enable is latched while the clock is low, so that the gated clock
// passes whole high phases only; synthesis takes the kit's cell, simulation its behaviour
module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       dec_p,
    input  logic       dec_n,
    output logic       sample,
    output logic       short,
    output logic       trim,
    output logic       comp_clk,
    output logic [5:0] cal,
    output logic [8:0] dn_p,
    output logic [8:0] up_p,
    output logic [8:0] dn_n,
    output logic [8:0] up_n,
    output logic [9:0] data,
    output logic       valid,
    output logic       ready
);

    // wake schedule in cycles after reset release
    localparam logic [5:0] WAKE_SAMPLE_FIRST = 6'd4;
    localparam logic [5:0] WAKE_SAMPLE_LAST  = 6'd5;
    localparam logic [5:0] SEARCH_FIRST      = 6'd8;
    localparam logic [5:0] SEARCH_LAST       = 6'd31;
    localparam logic [5:0] WAKE_LAST         = 6'd32;

    // frame schedule
    localparam logic [3:0] SAMPLE_LAST    = 4'd3;
    localparam logic [3:0] DECISION_FIRST = 4'd4;
    localparam logic [3:0] DECISION_LAST  = 4'd13;
    localparam logic [3:0] VALID_CYCLE    = 4'd14;

    // Clocks. pd stops the clock; the registers that change rarely sit behind clock gates,
    // since a clocked flip-flop costs about 0.7 uW at 16 MHz even when its output holds:
    // the wake-up registers run only until the first frame, the search's votes only in the
    // search, data and ready once a frame, and each weight's pair twice a frame.
    // The falling-edge gates take the inverted clock, whose rising edge is the falling one.
    logic clk_gated;
    logic clk_inverted;
    logic clk_wake;
    logic clk_data;
    logic clk_search;
    logic sync_first;
    logic rst_n;

    assign clk_gated    = clk & ~pd;
    assign clk_inverted = ~clk_gated;

    // rising-edge state: the frame position runs every cycle, the wake count's upper bits
    // and the mode until the first frame
    logic       running;
    logic [3:0] position;
    logic [1:0] wake_high;
    logic [5:0] count;
    logic       running_next;
    logic [5:0] count_next;
    logic       sample_hold;
    logic       search;
    logic       dac_clear;

    // falling-edge state
    logic       comp_enable;
    logic       sample_cut;
    logic       decision;
    logic [1:0] votes;
    logic [8:0] dn_p_held;
    logic [8:0] dn_n_held;

    assign count = {wake_high, position};

    // next count, the frame wraps in four bits
    logic [3:0] frame_next;
    assign frame_next   = position + 4'd1;
    assign running_next = running || count == WAKE_LAST;
    assign count_next   = running ? {2'b00, frame_next} : count == WAKE_LAST ? 6'd0 : count + 6'd1;

    // each gate reads its enable at the edge that it lets through: a rising gate's at the end
    // of the enable's cycle, a falling gate's in its middle
    logic data_enable;
    assign data_enable = running && position == VALID_CYCLE - 4'd1;

    sequencer_clock_gate wake_gate (.clk(clk_gated), .enable(!running), .gated(clk_wake));
    sequencer_clock_gate data_gate (.clk(clk_gated), .enable(data_enable), .gated(clk_data));
    sequencer_clock_gate search_gate (.clk(clk_inverted), .enable(search), .gated(clk_search));

    // the comparator's clock: high phases while comp_enable, which changes at falling edges; the
    // gate's latch holds it through the high phase, where a plain and gate passed a pulse
    // whenever comp_enable rose before the falling edge reached the gate through the clock tree
    sequencer_clock_gate comparator_gate (.clk(clk_gated), .enable(comp_enable), .gated(comp_clk));

    // reset synchroniser; after release it holds, so it runs on the wake clock
    always_ff @(posedge clk_wake or posedge pd)
        if (pd)
            {sync_first, rst_n} <= 2'b00;
        else
            {sync_first, rst_n} <= {1'b1, sync_first};

    // rising edge: schedule and valid
    always_ff @(posedge clk_gated or negedge rst_n)
        if (!rst_n) begin
            position    <= 4'd0;
            sample_hold <= 1'b0;
            dac_clear   <= 1'b1;
            valid       <= 1'b0;
        end else begin
            position    <= count_next[3:0];
            sample_hold <= running_next ? (count_next[3:0] <= SAMPLE_LAST)
                                        : (count_next >= WAKE_SAMPLE_FIRST && count_next <= WAKE_SAMPLE_LAST);
            // the bottom plates rest in the sampling state through the wake-up too, so the
            // weights' registers need no reset of their own
            dac_clear   <= !running_next || count_next[3:0] == 4'd0;
            valid       <= running_next && count_next[3:0] == VALID_CYCLE;
        end

    // rising edge until the first frame: wake count, mode, search
    always_ff @(posedge clk_wake or negedge rst_n)
        if (!rst_n) begin
            running   <= 1'b0;
            wake_high <= 2'd0;
            search    <= 1'b0;
        end else begin
            running   <= running_next;
            wake_high <= count_next[5:4];
            search    <= !running_next && count_next >= SEARCH_FIRST && count_next <= SEARCH_LAST;
        end

    // rising edge of the valid cycle: data
    always_ff @(posedge clk_data or negedge rst_n)
        if (!rst_n) begin
            ready <= 1'b0;
            data  <= 10'd512;
        end else begin
            data  <= {dn_p_held, decision};
            ready <= 1'b1;
        end

    // comparator decision, held when unresolved
    logic decision_now;
    assign decision_now = dec_p != dec_n ? dec_p : decision;

    // calibration trial bit and majority of three votes
    logic [5:0] cal_bit;
    logic       majority;
    assign cal_bit  = 6'b100000 >> (count[4:2] - 3'd2);
    assign majority = votes[0] & votes[1] | votes[0] & decision_now | votes[1] & decision_now;

    // falling edge: comparator enable and decision
    always_ff @(negedge clk_gated or negedge rst_n)
        if (!rst_n) begin
            comp_enable <= 1'b0;
            sample_cut  <= 1'b0;
            decision    <= 1'b0;
        end else begin
            comp_enable <= running ? position >= DECISION_FIRST - 4'd1 && position < DECISION_LAST
                                   : count >= SEARCH_FIRST && count <= SEARCH_LAST && count[1:0] != 2'd3;
            sample_cut  <= running && position == SAMPLE_LAST;
            if (comp_enable)
                decision <= decision_now;
        end

    // falling edge in the search (cycles 8 to 31): one settling cycle, then three votes per
    // bit, in the cycles whose count ends in 1, 2 and 3, which are those with comp_enable;
    // the votes are written before the majority reads them, so they need no reset
    always_ff @(posedge clk_search)
        case (count[1:0])
            2'd1: votes[0] <= decision_now;
            2'd2: votes[1] <= decision_now;
            default: ;
        endcase

    // the code takes the clock with an enable, not the gate: behind the gate, with its
    // asynchronous reset, the drift bench's Verilator cosimulation dropped the first bit
    // whatever the votes (design notes)
    always_ff @(posedge clk_inverted or negedge rst_n)
        if (!rst_n)
            cal <= 6'd32;
        else if (search && count[1:0] == 2'd3)
            cal <= (majority ? cal : cal & ~cal_bit) | cal_bit >> 1;

    // falling edge in a frame: each weight's pair is cleared in cycle 0 and set by its
    // decision, decision i in cycle i + 3 switching weight 9 - i
    for (genvar k = 0; k < 9; k++) begin : weight
        logic enable;
        logic clk_weight;
        logic set_p;
        logic set_n;

        assign enable = running && (position == 4'd0 || position == DECISION_FIRST + 4'd8 - 4'(k));

        sequencer_clock_gate gate (.clk(clk_inverted), .enable(enable), .gated(clk_weight));

        always_ff @(posedge clk_weight) begin
            set_p <= position != 4'd0 && decision_now;
            set_n <= position != 4'd0 && !decision_now;
        end

        assign dn_p_held[k] = set_p;
        assign dn_n_held[k] = set_n;
    end

    // outputs
    assign sample   = sample_hold & ~sample_cut;
    assign short    = search;
    assign trim     = search;
    assign dn_p     = dn_p_held & ~{9{dac_clear}};
    assign dn_n     = dn_n_held & ~{9{dac_clear}};
    assign up_n     = dn_p;
    assign up_p     = dn_n;

endmodule
