`timescale 1ns / 1ps

module chop_clock_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int  CLOCKS      = 4096;
    localparam int  REPORTED    = 20;

    // clocks after the release of rst_n, as the ports table states them
    localparam int SYNC_CLOCKS = 2;
    localparam int SETTLE_END  = 66;
    localparam int FIRST_RISE  = 68;

    // rrl_fast falls with ph2 at count 0 after this many whole periods
    localparam int FAST_PERIODS = 6;
    localparam int FAST_END     = FIRST_RISE - 1 + 64 * FAST_PERIODS;

    // the demodulator stays in its dead state for this many whole periods after rrl_fast falls
    localparam int HOLD_PERIODS = 2;
    localparam int HOLD_END     = FAST_END + 64 * HOLD_PERIODS;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    wire  ph1, ph2, settle, track, rrl_clear, rrl_fast, input_ph1, input_ph2, input_join, demod_ph1, demod_ph2;
    wire  expected_ph1, expected_ph2, expected_settle, expected_track;
    wire  expected_rrl_clear, expected_rrl_fast, expected_input_ph1, expected_input_ph2, expected_input_join;
    wire  expected_demod_ph1, expected_demod_ph2;

    chop_clock dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .ph1       (ph1),
        .ph2       (ph2),
        .settle    (settle),
        .track     (track),
        .rrl_clear (rrl_clear),
        .rrl_fast  (rrl_fast),
        .input_ph1 (input_ph1),
        .input_ph2 (input_ph2),
        .input_join(input_join),
        .demod_ph1 (demod_ph1),
        .demod_ph2 (demod_ph2)
    );

    chop_clock_reference #(.FAST_PERIODS(FAST_PERIODS), .HOLD_PERIODS(HOLD_PERIODS)) reference (
        .clk       (clk),
        .rst_n     (rst_n),
        .ph1       (expected_ph1),
        .ph2       (expected_ph2),
        .settle    (expected_settle),
        .track     (expected_track),
        .rrl_clear (expected_rrl_clear),
        .rrl_fast  (expected_rrl_fast),
        .input_ph1 (expected_input_ph1),
        .input_ph2 (expected_input_ph2),
        .input_join(expected_input_join),
        .demod_ph1 (expected_demod_ph1),
        .demod_ph2 (expected_demod_ph2)
    );

    always #(HALF_PERIOD) clk = !clk;

    integer seed = 1;
    int failures = 0;
    int checked = 0;
    bit started = 0;

    // clocks since the release of rst_n
    int since_release = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            since_release <= 0;
        else
            since_release <= since_release + 1;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0t ps, clock %0d after release: %s", $time, since_release, what);
    endtask

    // a pair of phases that is low in its window and follows ph1 and ph2 outside it
    task automatic check_gated_phases(input string name, input logic first, input logic second,
                                      input bit in_window, input string window);
        if (in_window) begin
            if ({first, second} !== 2'b00)
                fail($sformatf("%s = %b %b in %s", name, first, second, window));
        end else if ({first, second} !== {ph1, ph2}) begin
            fail($sformatf("%s = %b %b against ph1 ph2 = %b %b outside %s", name, first, second, ph1, ph2, window));
        end
    endtask

    function automatic int draw(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // reset stimulus
    int resets_in_settle = 0;
    int resets_in_release = 0;
    int resets_in_chopping = 0;
    int settle_ends = 0;
    int fast_ends = 0;
    int joins = 0;
    int holds = 0;
    int late_period_ends = 0;
    int later_sequences = 0;
    int gaps = 0;
    bit after_fast = 0;

    // The instant is drawn on a 0.1 ns grid from the rising edge, so it never
    // coincides with the falling edge at 31.25 ns on which the outputs are sampled.
    task automatic wait_within_clock();
        int tenths;
        tenths = draw(20, 540);
        if (tenths >= 290)
            tenths += 45;
        #(tenths * 0.1);
    endtask

    task automatic pulse_reset();
        int hold;

        if (since_release < SETTLE_END)
            resets_in_settle++;
        else if (since_release <= FIRST_RISE)
            resets_in_release++;
        else
            resets_in_chopping++;
        after_fast = since_release > FAST_END;

        rst_n = 1'b0;
        #0.5;
        if ({settle, ph1, ph2, track, rrl_clear, rrl_fast, input_ph1, input_ph2, input_join, demod_ph1, demod_ph2}
                !== 11'b11101111011)
            fail($sformatf("outputs %b%b%b%b%b%b%b%b%b%b%b 0.5 ns after rst_n fell, not the reset values",
                           settle, ph1, ph2, track, rrl_clear, rrl_fast, input_ph1, input_ph2, input_join,
                           demod_ph1, demod_ph2));

        hold = draw(0, 7);
        if (hold < 2) begin
            #(draw(5, 30) * 0.1);
        end else begin
            repeat (hold - 1) @(posedge clk);
            wait_within_clock();
        end
        rst_n = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        repeat (2) @(posedge clk);
        wait_within_clock();
        started = 1;
        pulse_reset();

        // The first gap runs nine periods past the fall of rrl_fast, beyond the wrap of a 4-bit
        // period count, and every fourth gap after it one to two and a half periods. The next gap
        // ends in the release sequence, past the end of a later settle sequence, and the one after
        // in settle. Any seed thus sees at least two falls in CLOCKS and every class of reset.
        forever begin
            int gap;
            gaps++;
            if (gaps == 1)
                gap = draw(FAST_END + 9 * 64, FAST_END + 10 * 64);
            else if (gaps % 4 == 1)
                gap = draw(FAST_END + 64, FAST_END + 160);
            else if (gaps % 4 == 2)
                gap = draw(SETTLE_END, FIRST_RISE - 1);
            else if (gaps % 4 == 3)
                gap = draw(0, SETTLE_END - 2);
            else
                case (draw(0, 3))
                    0: gap = draw(0, SETTLE_END - 2);
                    1: gap = draw(SETTLE_END - 2, FIRST_RISE + 2);
                    default: gap = draw(FIRST_RISE + 3, 400);
                endcase
            repeat (gap + 1) @(posedge clk);
            wait_within_clock();
            pulse_reset();
        end
    end

    // checks at every falling edge
    logic last_settle = 1'b1;
    logic last_ph1 = 1'b1;
    logic last_ph2 = 1'b1;
    logic last_rrl_fast = 1'b1;
    logic last_input_ph1 = 1'b1;
    logic last_input_ph2 = 1'b1;
    logic last_input_join = 1'b0;
    logic last_demod_ph1 = 1'b1;
    int   floating_clocks = 0;
    bit   last_chopping = 0;
    int   dead_clocks = 0;
    int   phase_age = 0;
    int   last_phase = 2;
    int   periods = 0;

    always @(negedge clk) begin
        if (started) begin
            bit chopping;
            bit rising;
            bit falling;

            checked++;

            // reference model
            if ({ph1, ph2, settle, track} !== {expected_ph1, expected_ph2, expected_settle, expected_track})
                fail($sformatf("ph1 ph2 settle track = %b %b %b %b, reference %b %b %b %b",
                               ph1, ph2, settle, track,
                               expected_ph1, expected_ph2, expected_settle, expected_track));
            if ({rrl_clear, rrl_fast} !== {expected_rrl_clear, expected_rrl_fast})
                fail($sformatf("rrl_clear rrl_fast = %b %b, reference %b %b",
                               rrl_clear, rrl_fast, expected_rrl_clear, expected_rrl_fast));
            if ({input_ph1, input_ph2, input_join} !== {expected_input_ph1, expected_input_ph2, expected_input_join})
                fail($sformatf("input_ph1 input_ph2 input_join = %b %b %b, reference %b %b %b",
                               input_ph1, input_ph2, input_join, expected_input_ph1, expected_input_ph2, expected_input_join));
            if ({demod_ph1, demod_ph2} !== {expected_demod_ph1, expected_demod_ph2})
                fail($sformatf("demod_ph1 demod_ph2 = %b %b, reference %b %b",
                               demod_ph1, demod_ph2, expected_demod_ph1, expected_demod_ph2));

            // reset synchronizer
            if (since_release < SYNC_CLOCKS && dut.reset_n !== 1'b0)
                fail("internal reset released before two clocks");
            if (since_release >= SYNC_CLOCKS && dut.reset_n !== 1'b1)
                fail("internal reset still asserted after two clocks");

            // release sequence
            if (since_release < SETTLE_END) begin
                if ({settle, ph1, ph2, track} !== 4'b1110)
                    fail("settle, both phases high and track low expected in reset and settle");
            end else if (since_release == SETTLE_END) begin
                if ({settle, ph1, ph2, track} !== 4'b0110)
                    fail("settle low with both phases still high expected on the release clock");
                settle_ends++;
                if (after_fast)
                    later_sequences++;
            end else if (since_release == SETTLE_END + 1) begin
                if ({ph1, ph2, input_ph1, input_ph2, input_join} !== 5'b00000)
                    fail("both phases, both input phases and input_join low expected one clock after settle fell");
            end else if (since_release == FIRST_RISE) begin
                if ({ph1, ph2, input_ph1, input_ph2, input_join} !== 5'b10001)
                    fail("ph1 and input_join alone expected two clocks after settle fell");
            end
            if (since_release > SETTLE_END && settle !== 1'b0)
                fail("settle high again without a reset");

            // ripple-reduction loop
            if (rrl_clear !== (since_release < SETTLE_END))
                fail($sformatf("rrl_clear %b %0d clocks after release", rrl_clear, since_release));
            if (rrl_fast !== (since_release < FAST_END))
                fail($sformatf("rrl_fast %b %0d clocks after release", rrl_fast, since_release));
            if (last_rrl_fast === 1'b1 && rrl_fast === 1'b0) begin
                if (!(last_ph2 && !ph2))
                    fail("rrl_fast fell without ph2");
                if (periods != FAST_PERIODS)
                    fail($sformatf("rrl_fast fell after %0d periods, not %0d", periods, FAST_PERIODS));
                fast_ends++;
            end
            if (last_rrl_fast === 1'b0 && last_ph2 && !ph2)
                late_period_ends++;

            // input chopper and the join of its plates
            check_gated_phases("input_ph1 input_ph2", input_ph1, input_ph2,
                               since_release > SETTLE_END && since_release <= FAST_END, "the fast window");
            if (input_join !== (since_release >= FIRST_RISE && since_release < FAST_END))
                fail($sformatf("input_join %b %0d clocks after release", input_join, since_release));
            if (input_join && (input_ph1 || input_ph2))
                fail("input_join high together with an input phase");

            // demodulator held after the fast window
            check_gated_phases("demod_ph1 demod_ph2", demod_ph1, demod_ph2,
                               since_release > FAST_END && since_release <= HOLD_END, "the demodulator's hold");
            if (since_release == HOLD_END + 1) begin
                if (!(demod_ph1 && ph1 && !last_demod_ph1))
                    fail("demod_ph1 did not rise with ph1 at the end of the hold");
                holds++;
            end

            // phases and track in chopping
            chopping = settle === 1'b0 && last_settle === 1'b0;
            rising = (ph1 && !last_ph1) || (ph2 && !last_ph2);
            falling = (last_ph1 && !ph1) || (last_ph2 && !ph2);
            if (chopping) begin
                if (ph1 && ph2)
                    fail("ph1 and ph2 high together in chopping");
                if (falling && last_chopping && phase_age != 30)
                    fail($sformatf("phase fell after %0d clocks, not 31", phase_age + 1));
                if (!ph1 && !ph2) begin
                    dead_clocks++;
                    if (dead_clocks > 1)
                        fail("both phases low for more than one clock");
                end else begin
                    if (rising) begin
                        if (dead_clocks != 1)
                            fail($sformatf("%0d dead clocks before a phase rose, not one", dead_clocks));
                        if ((ph1 && last_phase == 1) || (ph2 && last_phase == 2))
                            fail("the same phase rose twice in a row");
                        phase_age = 0;
                        last_phase = ph1 ? 1 : 2;
                        if (ph1)
                            periods++;
                    end else begin
                        phase_age++;
                    end
                    dead_clocks = 0;
                end
                if (track !== ((ph1 || ph2) && phase_age >= 22 && phase_age <= 29))
                    fail($sformatf("track %b with the phase %0d clocks high", track, phase_age));

                // Every closing of input_join or an input phase must follow a clock on which all three
                // were low, and the plates must never float for longer than that one clock.
                if (input_ph1 && input_ph2)
                    fail("input_ph1 and input_ph2 high together in chopping");
                if (((input_join && !last_input_join) || (input_ph1 && !last_input_ph1) || (input_ph2 && !last_input_ph2))
                        && (last_input_join || last_input_ph1 || last_input_ph2))
                    fail("input_join or an input phase rose without a clock of break");
                if (input_join && !last_input_join && !(ph1 && !last_ph1))
                    fail("input_join rose without ph1");
                if (last_input_join && !input_join) begin
                    if (!(last_rrl_fast && !rrl_fast))
                        fail("input_join fell without rrl_fast");
                    joins++;
                end
                if (!input_join && !input_ph1 && !input_ph2) begin
                    floating_clocks++;
                    if (floating_clocks > 1)
                        fail("input plates floating for more than one clock");
                end else begin
                    floating_clocks = 0;
                end
            end else begin
                dead_clocks = 0;
                floating_clocks = 0;
                last_phase = 2;
                periods = 0;
                if (track !== 1'b0)
                    fail("track high outside chopping");
            end

            last_settle = settle;
            last_ph1 = ph1;
            last_ph2 = ph2;
            last_rrl_fast = rrl_fast;
            last_input_ph1 = input_ph1;
            last_input_ph2 = input_ph2;
            last_input_join = input_join;
            last_demod_ph1 = demod_ph1;
            last_chopping = chopping;

            if (checked == CLOCKS) begin
                if (resets_in_settle == 0 || resets_in_release == 0 || resets_in_chopping == 0)
                    fail("the resets missed settle, the release sequence or chopping");
                if (settle_ends < 3)
                    fail("fewer than three release sequences ran to the end of settle");
                if (fast_ends < 2)
                    fail("fewer than two release sequences ran to the fall of rrl_fast");
                if (joins < 2)
                    fail("fewer than two release sequences ran to the fall of input_join");
                if (holds < 2)
                    fail("fewer than two release sequences ran to the end of the demodulator's hold");
                if (late_period_ends < 2)
                    fail("fewer than two period ends seen with rrl_fast already low");
                if (later_sequences < 2)
                    fail("fewer than two settle sequences ran to their end after a fall of rrl_fast");
                $display("resets: %0d in settle, %0d in the release sequence, %0d in chopping; settle ended %0d times",
                         resets_in_settle, resets_in_release, resets_in_chopping, settle_ends);
                $display("rrl_fast fell %0d times and stayed low through %0d period ends, %0d later settle sequences",
                         fast_ends, late_period_ends, later_sequences);
                $display("input_join fell %0d times, the demodulator's hold ended %0d times", joins, holds);
                $display("failures = %0d", failures);
                $display("checked = %0d", checked);
                $finish;
            end
        end
    end

endmodule
