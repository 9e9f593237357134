// reference model of chop_clock for the testbench, not for synthesis
module chop_clock_reference #(
    parameter int FAST_PERIODS = 6,
    parameter int HOLD_PERIODS = 2
) (
    input  logic clk,
    input  logic rst_n,
    output logic ph1,
    output logic ph2,
    output logic settle,
    output logic track,
    output logic rrl_clear,
    output logic rrl_fast,
    output logic input_ph1,
    output logic input_ph2,
    output logic input_join,
    output logic demod_ph1,
    output logic demod_ph2
);

    localparam int SYNC_CLOCKS   = 2;
    localparam int SETTLE_CLOCKS = 64;
    localparam int PERIOD        = 64;

    // settle falls on this clock after the release of rst_n, with both phases still high
    localparam int SETTLE_END = SYNC_CLOCKS + SETTLE_CLOCKS;

    // the first chopping clock, count 0 of the first period
    localparam int CHOP_START = SETTLE_END + 1;

    // rrl_fast falls on this clock, count 0 after FAST_PERIODS whole periods
    localparam int FAST_END = CHOP_START + FAST_PERIODS * PERIOD;

    // the demodulator resumes with ph1 on the clock after this one
    localparam int HOLD_END = FAST_END + HOLD_PERIODS * PERIOD;

    // ph1, ph2 and track at each count of a chopping period
    logic [2:0] period_table [PERIOD];

    initial begin
        for (int count = 0; count < PERIOD; count++) begin
            period_table[count][2] = count >= 1 && count <= 31;
            period_table[count][1] = count >= 33 && count <= 63;
            period_table[count][0] = (count >= 23 && count <= 30) || (count >= 55 && count <= 62);
        end
    end

    // clocks since the release of rst_n
    int clocks;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clocks <= 0;
        else if (clocks < CHOP_START + PERIOD - 1)
            clocks <= clocks + 1;
        else
            clocks <= CHOP_START;
    end

    function automatic logic [3:0] expected(int elapsed);
        if (elapsed < SETTLE_END)
            return 4'b1110;
        else if (elapsed == SETTLE_END)
            return 4'b0110;
        else
            return {1'b0, period_table[elapsed - CHOP_START]};
    endfunction

    assign {settle, ph1, ph2, track} = expected(clocks);

    // clocks since the release of rst_n, held one clock after the demodulator's hold has ended
    int released;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 0;
        else if (released <= HOLD_END)
            released <= released + 1;
    end

    assign rrl_clear = released < SETTLE_END;
    assign rrl_fast  = released < FAST_END;

    // input chopper open from the first dead clock through the fall of rrl_fast, and the
    // plates joined in between
    logic input_open;

    assign input_open = released > SETTLE_END && released <= FAST_END;
    assign input_ph1  = ph1 && !input_open;
    assign input_ph2  = ph2 && !input_open;
    assign input_join = released > CHOP_START && released < FAST_END;

    // demodulator in its dead state for the periods after rrl_fast falls
    logic demod_open;

    assign demod_open = released > FAST_END && released <= HOLD_END;
    assign demod_ph1  = ph1 && !demod_open;
    assign demod_ph2  = ph2 && !demod_open;

endmodule
