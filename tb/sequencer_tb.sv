`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD      = 62.5;
    localparam real LSB         = 2.4 / 1024.0;
    localparam real CAL_STEP    = 1.0e-3;
    localparam int  WAKE_LIMIT  = 64;
    localparam int  CYCLE_LIMIT = 20000;
    // Timing windows. In RTL an output changes in the time step of its clock edge: SLACK is the
    // window for edges that must coincide, SETTLE zero. On a netlist with routed delays each output
    // follows its edge by its own path: SLACK then spans those delays and their skew, and the checks
    // that read outputs together, or just after an edge, wait SETTLE for them to settle.
    parameter  real SLACK       = 0.002;
    parameter  real SETTLE      = 0.0;
    localparam real PROBE       = 0.001 + SETTLE;
    // valid is polled 1 ns after the edge, and on a netlist once the checks that the edge's
    // outputs start have read them, since the next step may power down
    localparam real POLL        = SETTLE > 0.0 ? 1.0 + SLACK + PROBE : 1.0;

    logic       clk = 1'b0;
    logic       pd;
    logic       dec_p = 1'b0;
    logic       dec_n = 1'b0;
    logic       sample, short, trim, comp_clk, valid, ready;
    logic [5:0] cal;
    logic [8:0] dn_p, up_p, dn_n, up_n;
    logic [9:0] data;

    sequencer dut (
        .clk(clk), .pd(pd), .dec_p(dec_p), .dec_n(dec_n),
        .sample(sample), .short(short), .trim(trim), .comp_clk(comp_clk), .cal(cal),
        .dn_p(dn_p), .up_p(up_p), .dn_n(dn_n), .up_n(up_n),
        .data(data), .valid(valid), .ready(ready)
    );

    always #(PERIOD / 2) clk = !clk;

    // check bookkeeping
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic int ideal_code(input real v);
        int code;
        code = $rtoi($floor(v / LSB)) + 512;
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // successive approximation in real arithmetic, one decision optionally held
    function automatic int reference_code(input real v, input int held_decision);
        real residue;
        int  code;
        bit  decision, previous;
        residue = v;
        code = 0;
        previous = 1'b0;
        for (int i = 1; i <= 10; i++) begin
            decision = residue > 0.0;
            if (i == held_decision)
                decision = previous;
            code = code * 2 + decision;
            if (i <= 9)
                residue = residue - (decision ? 1.0 : -1.0) * $itor(1 << (9 - i)) * LSB;
            previous = decision;
        end
        return code;
    endfunction

    // edge times
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;
    realtime last_edge = 0.0;
    realtime last_sample_fall = 0.0;
    int      cycles = 0;

    function automatic bit same_time(input realtime a, input realtime b);
        return a - b < SLACK && b - a < SLACK;
    endfunction

    // comparator model
    real vin = 0.0;
    real vin_held = 0.0;
    real offset = 0.0;
    bit  flip_one_vote = 1'b0;
    int  unresolved_decision = 0;
    int  search_votes = 0;
    int  trimmed_votes = 0;
    int  frame_decisions = 0;
    bit  watch = 1'b0;

    // each side of weight k moves by half of 2**k lsb
    function automatic real top_plate_difference();
        real v;
        v = vin_held;
        for (int k = 0; k < 9; k++)
            v += $itor(int'(up_p[k]) - int'(dn_p[k]) - int'(up_n[k]) + int'(dn_n[k])) * $itor(1 << k) * LSB / 2.0;
        return short ? 0.0 : v;
    endfunction

    function automatic real calibration_offset();
        return $itor(int'(cal) - 32) * CAL_STEP - (trim ? CAL_STEP / 2.0 : 0.0);
    endfunction

    always @(posedge sample) frame_decisions = 0;
    always @(posedge short) search_votes = 0;

    always @(posedge comp_clk) begin : comparator
        bit result, resolved;
        if (watch && !short)
            check(!sample && (frame_decisions > 0 || same_time($realtime - last_sample_fall, PERIOD / 2)),
                  "first comparison half a cycle after sampling");
        result = top_plate_difference() + offset - calibration_offset() > 0.0;
        resolved = 1'b1;
        if (short) begin
            // a different vote of the three is wrong for each bit
            if (flip_one_vote && search_votes % 3 == search_votes / 3 % 3)
                result = !result;
            search_votes++;
            if (trim)
                trimmed_votes++;
        end else begin
            frame_decisions++;
            if (frame_decisions == unresolved_decision)
                resolved = 1'b0;
        end
        #5;
        if (comp_clk && resolved) begin
            dec_p = result;
            dec_n = !result;
        end
    end

    always @(negedge comp_clk) begin
        #2;
        dec_p = 1'b0;
        dec_n = 1'b0;
    end


    always @(posedge clk) begin
        last_rise = $realtime;
        last_edge = $realtime;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            check(1'b0, "cycle limit reached");
            $display("failures = %0d", failures);
            $finish;
        end
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        last_edge = $realtime;
    end

    // unknown outputs after the first reset
    logic [57:0] outputs;
    int          unknown_events = 0;

    assign outputs = {sample, short, trim, comp_clk, cal, dn_p, up_p, dn_n, up_n, data, valid, ready};

    always @(outputs)
        if (watch && ^outputs === 1'bx) begin
            unknown_events++;
            check(1'b0, $sformatf("unknown output %b", outputs));
        end

    // comparator clock: high phase of the clock only
    realtime comp_rise = 0.0;

    always @(posedge comp_clk) begin
        comp_rise = $realtime;
        if (watch)
            check(same_time($realtime, last_rise) && clk, "comp_clk rises with the clock");
    end

    always @(negedge comp_clk)
        if (watch && pd === 1'b0)
            check(same_time($realtime, last_fall) && same_time($realtime - comp_rise, PERIOD / 2),
                  "comp_clk falls with the clock after half a cycle");

    // sample: two cycles at wake, 3.5 cycles in a frame, never with short
    realtime sample_rise = 0.0;
    int      expected_code = 0;
    int      samples_since_wake = 0;

    always @(posedge sample) begin
        sample_rise = $realtime;
        if (watch)
            check(same_time($realtime, last_rise), "sample rises on a rising edge");
    end

    always @(negedge sample) begin
        last_sample_fall = $realtime;
        vin_held = vin;
        expected_code = unresolved_decision > 0
                      ? reference_code(vin_held + offset - calibration_offset(), unresolved_decision)
                      : ideal_code(vin_held);
        if (watch && pd === 1'b0) begin
            samples_since_wake++;
            if (samples_since_wake == 1)
                check(same_time($realtime - sample_rise, 2 * PERIOD), "wake sample lasts two cycles");
            else
                check(same_time($realtime - sample_rise, 3.5 * PERIOD) && same_time($realtime, last_fall),
                      "frame sample falls on the falling edge of cycle 3");
        end
    end

    always @(sample, short)
        if (watch)
            check(!(sample && short), "sample and short never together");

    // search within 32 cycles, trim during the search only
    realtime short_rise = 0.0;

    always @(posedge short) short_rise = $realtime;

    always @(negedge short)
        if (watch && pd === 1'b0)
            check($realtime - short_rise < 32 * PERIOD + SLACK, "search ends within 32 cycles");

    always @(trim, short)
        if (watch) begin
            if (SETTLE > 0.0)
                #(SETTLE);
            check(!trim || short, "trim only during the search");
        end

    always @(posedge comp_clk)
        if (watch)
            check(trim == short, "search votes trimmed, conversions not");

    always @(cal)
        if (watch && pd === 1'b0)
            check(trim, "cal changes only during the search");

    // dac: complementary sides, changes on clock edges only
    logic [17:0] dac_previous = 18'd0;

    always @(dn_p, dn_n, up_p, up_n)
        if (watch) begin
            if (pd === 1'b0)
                check(same_time($realtime, last_edge), "dac changes on clock edges only");
            if (SETTLE > 0.0)
                #(SETTLE);
            check(up_n === dn_p && up_p === dn_n && (dn_p & dn_n) === 9'd0, "dac sides complementary");
        end

    always @(clk) begin
        #(PROBE);
        if (watch && pd === 1'b0 && {dn_p, dn_n} !== dac_previous) begin
            if (clk)
                check({dn_p, dn_n} === 18'd0 && sample && same_time($realtime - PROBE, sample_rise),
                      "dac returns to sampling state at frame start");
            else
                check((dn_p | dn_n) === ((dac_previous[17:9] | dac_previous[8:0]) >> 1 | 9'h100)
                      && (dn_p & dac_previous[17:9]) === dac_previous[17:9]
                      && (dn_n & dac_previous[8:0]) === dac_previous[8:0],
                      "one weight switches per falling edge, most significant first");
        end
        dac_previous = {dn_p, dn_n};
    end

    always @(sample, dn_p, dn_n)
        if (watch && sample) begin
            #(PROBE);
            check({dn_p, dn_n} === 18'd0, "bottom plates in sampling state while sampling");
        end

    // valid, data and ready
    realtime valid_rise = 0.0;
    realtime previous_valid = -1.0;

    always @(posedge valid) begin
        valid_rise = $realtime;
        if (watch) begin
            check(same_time($realtime, last_rise), "valid rises on a rising edge");
            check(frame_decisions == 10, $sformatf("ten decisions per frame, saw %0d", frame_decisions));
            if (previous_valid >= 0.0)
                check(same_time($realtime - previous_valid, 16 * PERIOD), "frames back to back");
        end
        previous_valid = $realtime;
    end

    always @(negedge valid)
        if (watch && pd === 1'b0)
            check(same_time($realtime - valid_rise, PERIOD), "valid lasts one cycle");

    always @(data)
        if (watch && pd === 1'b0) begin
            #(PROBE);
            check(valid === 1'b1 && same_time($realtime - PROBE, valid_rise), "data changes with valid only");
        end

    always @(posedge ready)
        if (watch) begin
            #(PROBE);
            check(valid === 1'b1 && same_time($realtime - PROBE, valid_rise) && samples_since_wake == 2,
                  "ready rises with the first valid");
        end

    always @(negedge ready)
        if (watch)
            check(pd === 1'b1, "ready stays high until power-down");

    // test steps
    task automatic expect_reset_state(input string where);
        check(sample === 1'b0 && short === 1'b0 && trim === 1'b0 && comp_clk === 1'b0
              && dn_p === 9'd0 && up_p === 9'd0 && dn_n === 9'd0 && up_n === 9'd0
              && cal === 6'd32 && valid === 1'b0 && ready === 1'b0 && data === 10'd512,
              $sformatf("reset state %s", where));
    endtask

    task automatic wait_valid(input int limit, output int waited, output bit seen);
        waited = 0;
        seen = 1'b0;
        while (!seen && waited < limit) begin
            @(posedge clk);
            waited++;
            #(POLL);
            seen = valid === 1'b1;
        end
    endtask

    task automatic wake(input real wake_offset, input real phase);
        int waited;
        bit seen;
        pd = 1'b1;
        offset = wake_offset;
        repeat (4) @(posedge clk);
        #(phase);
        expect_reset_state("while powered down");
        pd = 1'b0;
        trimmed_votes = 0;
        samples_since_wake = 0;
        previous_valid = -1.0;
        wait_valid(100, waited, seen);
        check(seen && waited <= WAKE_LIMIT, $sformatf("first valid %0d cycles after power-down release", waited));
        check(trimmed_votes == 18, $sformatf("18 trimmed search votes, saw %0d", trimmed_votes));
        check(ready === 1'b1, "ready with the first valid");
        $display("wake: offset %7.2f mV, phase %5.2f ns, cal %2d, residual %6.3f mV, first valid after %0d cycles",
                 wake_offset * 1e3, phase, cal, (wake_offset - calibration_offset()) * 1e3, waited);
    endtask

    task automatic expect_calibrated(input real wake_offset);
        real residual;
        residual = wake_offset - calibration_offset();
        if (wake_offset > 31.5 * CAL_STEP)
            check(cal === 6'd63, $sformatf("offset %0.2f mV saturates at 63, cal %0d", wake_offset * 1e3, cal));
        else if (wake_offset < -32.5 * CAL_STEP)
            check(cal === 6'd0, $sformatf("offset %0.2f mV saturates at 0, cal %0d", wake_offset * 1e3, cal));
        else
            check(residual <= CAL_STEP / 2 && residual >= -CAL_STEP / 2,
                  $sformatf("offset %0.2f mV residual %0.3f mV within half a step", wake_offset * 1e3, residual * 1e3));
    endtask

    task automatic convert(input real v, input int held_decision);
        int waited;
        bit seen;
        vin = v;
        unresolved_decision = held_decision;
        wait_valid(20, waited, seen);
        check(seen, "conversion completes");
        if (held_decision > 0)
            check(data === expected_code && expected_code != ideal_code(v),
                  $sformatf("input %0.5f V, decision %0d unresolved: code %0d, expected %0d",
                            v, held_decision, data, expected_code));
        else
            check(data === ideal_code(v), $sformatf("input %0.5f V: code %0d, ideal %0d", v, data, ideal_code(v)));
        if (held_decision > 0)
            $display("convert: input %9.5f V, code %4d, ideal %4d, decision %0d held, expected %0d",
                     v, data, ideal_code(v), held_decision, expected_code);
        else
            $display("convert: input %9.5f V, code %4d, ideal %4d", v, data, ideal_code(v));
        unresolved_decision = 0;
    endtask

    real offsets [0:8] = '{7.3e-3, -12.6e-3, 0.2e-3, -0.4e-3, 30.8e-3, -31.7e-3, 45.0e-3, -60.0e-3, 0.0};
    real codes [0:10] = '{0.5, -0.5, 37.5, -128.5, 255.5, -299.5, 400.5, 511.5, -511.5, 700.0, -700.0};

    initial begin : steps
        int  waited;
        bit  seen;
        int  cal_plain;

        // reset from unknown state
        pd = 1'bx;
        repeat (3) @(posedge clk);
        #10;
        pd = 1'b1;
        #(1.0 + SETTLE);
        watch = 1'b1;
        expect_reset_state("after power-down from unknown");
        repeat (8) @(posedge clk);
        expect_reset_state("held in power-down");

        // calibration over offsets of both signs, released in both clock phases
        for (int i = 0; i < 9; i++) begin
            wake(offsets[i], i % 2 ? 45.0 : 10.0);
            expect_calibrated(offsets[i]);
        end

        // majority of three votes outvotes one wrong vote
        wake(-12.6e-3, 10.0);
        cal_plain = cal;
        flip_one_vote = 1'b1;
        wake(-12.6e-3, 45.0);
        flip_one_vote = 1'b0;
        check(cal == cal_plain, $sformatf("majority vote: cal %0d with a wrong vote per bit, %0d without", cal, cal_plain));
        expect_calibrated(-12.6e-3);

        // dc inputs after calibrating a 7.3 mV offset
        wake(7.3e-3, 10.0);
        for (int i = 0; i < 11; i++)
            convert(codes[i] * LSB, 0);

        // unresolved decision keeps the previous one
        convert(100.5 * LSB, 2);
        convert(100.5 * LSB, 0);

        // power-down in the middle of a conversion
        repeat (10) @(posedge clk);
        #20;
        check(!sample && !short && (dn_p | dn_n) !== 9'd0, "abort lands in the decisions");
        pd = 1'b1;
        #(1.0 + SETTLE);
        expect_reset_state("right after power-down mid-conversion");
        repeat (20) @(posedge clk);
        expect_reset_state("held after the abort");
        wake(-3.3e-3, 45.0);
        expect_calibrated(-3.3e-3);
        convert(-200.5 * LSB, 0);

        // power-down in the middle of the search
        pd = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        samples_since_wake = 0;
        pd = 1'b0;
        repeat (20) @(posedge clk);
        #40;
        check(trim === 1'b1 && cal !== 6'd32, "abort lands in the search");
        pd = 1'b1;
        #(1.0 + SETTLE);
        expect_reset_state("right after power-down mid-search");
        wake(21.4e-3, 10.0);
        expect_calibrated(21.4e-3);
        convert(50.5 * LSB, 0);
        repeat (40) @(posedge clk);

        pd = 1'b1;
        #(1.0 + SETTLE);
        check(unknown_events == 0, $sformatf("no unknown output after reset, saw %0d", unknown_events));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
