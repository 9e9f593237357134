`timescale 1ns / 1ps

module chop_clock_reset_tb;

    localparam real HALF_PERIOD = 31.25;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    wire  ph1, ph2, settle, track, rrl_clear, rrl_fast, input_ph1, input_ph2, input_join, demod_ph1, demod_ph2;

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

    always #(HALF_PERIOD) clk = !clk;

    bit armed = 0;
    int edges = 0;
    int unknowns = 0;

    // stimulus
    // rst_n stays high from power-up for three clocks, so every register starts
    // unknown and only the reset can clear it.
    initial begin
        repeat (3) @(posedge clk);
        #17.3;
        rst_n = 1'b0;
        armed = 1;

        repeat (3) @(posedge clk);
        #40.1;
        rst_n = 1'b1;

        // through settle and past the fall of rrl_fast, then a reset shorter than a clock
        repeat (600) @(posedge clk);
        #11.7;
        rst_n = 1'b0;
        #2.4;
        rst_n = 1'b1;

        repeat (200) @(posedge clk);
        #1;
        $display("edges checked: %0d", edges);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // outputs at both clock edges, before the registers update
    wire [10:0] outputs = {ph1, ph2, settle, track, rrl_clear, rrl_fast, input_ph1, input_ph2, input_join,
                           demod_ph1, demod_ph2};

    always @(clk) begin
        if (armed) begin
            edges++;
            for (int index = 0; index < $bits(outputs); index++)
                if ($isunknown(outputs[index]))
                    unknowns++;
        end
    end

endmodule
