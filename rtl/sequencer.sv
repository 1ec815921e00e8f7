`timescale 1ns/1ps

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

    // gated clock and reset synchroniser
    logic clk_gated;
    logic sync_first;
    logic rst_n;

    assign clk_gated = clk & ~pd;

    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            {sync_first, rst_n} <= 2'b00;
        else
            {sync_first, rst_n} <= {1'b1, sync_first};

    // rising-edge state
    logic       running;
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

    // next count, the frame wraps in four bits
    logic [3:0] frame_next;
    assign frame_next   = count[3:0] + 4'd1;
    assign running_next = running || count == WAKE_LAST;
    assign count_next   = running ? {2'b00, frame_next} : count == WAKE_LAST ? 6'd0 : count + 6'd1;

    // rising edge: schedule, valid, data
    always_ff @(posedge clk_gated or negedge rst_n)
        if (!rst_n) begin
            running     <= 1'b0;
            count       <= 6'd0;
            sample_hold <= 1'b0;
            search      <= 1'b0;
            dac_clear   <= 1'b0;
            valid       <= 1'b0;
            ready       <= 1'b0;
            data        <= 10'd512;
        end else begin
            running     <= running_next;
            count       <= count_next;
            sample_hold <= running_next ? (count_next[3:0] <= SAMPLE_LAST)
                                        : (count_next >= WAKE_SAMPLE_FIRST && count_next <= WAKE_SAMPLE_LAST);
            search      <= !running_next && count_next >= SEARCH_FIRST && count_next <= SEARCH_LAST;
            dac_clear   <= running_next && count_next[3:0] == 4'd0;
            valid       <= running_next && count_next[3:0] == VALID_CYCLE;
            if (running_next && count_next[3:0] == VALID_CYCLE) begin
                data  <= {dn_p_held, decision};
                ready <= 1'b1;
            end
        end

    // comparator decision, held when unresolved
    logic decision_now;
    assign decision_now = dec_p != dec_n ? dec_p : decision;

    // calibration trial bit and majority of three votes
    logic [5:0] cal_bit;
    logic       majority;
    assign cal_bit  = 6'b100000 >> (count[4:2] - 3'd2);
    assign majority = votes[0] & votes[1] | votes[0] & decision_now | votes[1] & decision_now;

    // falling edge: comparator enable, decisions, dac, calibration
    always_ff @(negedge clk_gated or negedge rst_n)
        if (!rst_n) begin
            comp_enable <= 1'b0;
            sample_cut  <= 1'b0;
            decision    <= 1'b0;
            votes       <= 2'b00;
            cal         <= 6'd32;
            dn_p_held   <= 9'd0;
            dn_n_held   <= 9'd0;
        end else begin
            comp_enable <= running ? count[3:0] >= DECISION_FIRST - 4'd1 && count[3:0] < DECISION_LAST
                                   : count >= SEARCH_FIRST && count <= SEARCH_LAST && count[1:0] != 2'd3;
            sample_cut  <= running && count[3:0] == SAMPLE_LAST;
            if (comp_enable)
                decision <= decision_now;
            if (running && count[3:0] == 4'd0) begin
                dn_p_held <= 9'd0;
                dn_n_held <= 9'd0;
            end
            // decision i in cycle i + 3 switches weight 9 - i
            if (running && comp_enable)
                for (int k = 0; k < 9; k++)
                    if (int'(count[3:0]) == int'(DECISION_FIRST) + 8 - k) begin
                        dn_p_held[k] <= decision_now;
                        dn_n_held[k] <= !decision_now;
                    end
            // search: one settling cycle, then three votes per bit
            if (!running && comp_enable)
                case (count[1:0])
                    2'd1: votes[0] <= decision_now;
                    2'd2: votes[1] <= decision_now;
                    2'd3: cal <= (majority ? cal : cal & ~cal_bit) | cal_bit >> 1;
                    default: ;
                endcase
        end

    // outputs
    assign sample   = sample_hold & ~sample_cut;
    assign short    = search;
    assign trim     = search;
    assign comp_clk = clk_gated & comp_enable;
    assign dn_p     = dn_p_held & ~{9{dac_clear}};
    assign dn_n     = dn_n_held & ~{9{dac_clear}};
    assign up_n     = dn_p;
    assign up_p     = dn_n;

endmodule
