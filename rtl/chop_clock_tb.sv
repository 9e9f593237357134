`timescale 1ns / 1ps

module chop_clock_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int  CLOCKS      = 4096;
    localparam int  REPORTED    = 20;

    // clocks after the release of rst_n, as the ports table states them
    localparam int SYNC_CLOCKS = 2;
    localparam int SETTLE_END  = 66;
    localparam int FIRST_RISE  = 68;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    wire  ph1, ph2, settle, track;
    wire  expected_ph1, expected_ph2, expected_settle, expected_track;

    chop_clock dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .ph1    (ph1),
        .ph2    (ph2),
        .settle (settle),
        .track  (track)
    );

    chop_clock_reference reference (
        .clk    (clk),
        .rst_n  (rst_n),
        .ph1    (expected_ph1),
        .ph2    (expected_ph2),
        .settle (expected_settle),
        .track  (expected_track)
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

    function automatic int draw(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // reset stimulus
    int resets_in_settle = 0;
    int resets_in_release = 0;
    int resets_in_chopping = 0;
    int settle_ends = 0;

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

        rst_n = 1'b0;
        #0.5;
        if ({settle, ph1, ph2, track} !== 4'b1110)
            fail($sformatf("outputs %b%b%b%b 0.5 ns after rst_n fell, not the reset values",
                           settle, ph1, ph2, track));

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

        forever begin
            int gap;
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
    bit   last_chopping = 0;
    int   dead_clocks = 0;
    int   phase_age = 0;
    int   last_phase = 2;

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
            end else if (since_release == SETTLE_END + 1) begin
                if ({ph1, ph2} !== 2'b00)
                    fail("both phases low expected one clock after settle fell");
            end else if (since_release == FIRST_RISE) begin
                if ({ph1, ph2} !== 2'b10)
                    fail("ph1 alone expected two clocks after settle fell");
            end
            if (since_release > SETTLE_END && settle !== 1'b0)
                fail("settle high again without a reset");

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
                    end else begin
                        phase_age++;
                    end
                    dead_clocks = 0;
                end
                if (track !== ((ph1 || ph2) && phase_age >= 22 && phase_age <= 29))
                    fail($sformatf("track %b with the phase %0d clocks high", track, phase_age));
            end else begin
                dead_clocks = 0;
                last_phase = 2;
                if (track !== 1'b0)
                    fail("track high outside chopping");
            end

            last_settle = settle;
            last_ph1 = ph1;
            last_ph2 = ph2;
            last_chopping = chopping;

            if (checked == CLOCKS) begin
                if (resets_in_settle == 0 || resets_in_release == 0 || resets_in_chopping == 0)
                    fail("the resets missed settle, the release sequence or chopping");
                if (settle_ends < 3)
                    fail("fewer than three release sequences ran to the end of settle");
                $display("resets: %0d in settle, %0d in the release sequence, %0d in chopping; settle ended %0d times",
                         resets_in_settle, resets_in_release, resets_in_chopping, settle_ends);
                $display("failures = %0d", failures);
                $display("checked = %0d", checked);
                $finish;
            end
        end
    end

endmodule
