module chop_clock #(
    parameter logic [3:0] FAST_PERIODS = 4'd6,
    parameter logic [1:0] HOLD_PERIODS = 2'd2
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

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // divider and phases
    // The phases are decoded from the count before it advances, so the dead
    // count 0 follows the clock on which settle falls and ph1 rises one clock later.
    logic [5:0] count;
    logic       chopping;
    logic       demod_hold;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count     <= 6'd0;
            chopping  <= 1'b0;
            settle    <= 1'b1;
            ph1       <= 1'b1;
            ph2       <= 1'b1;
            input_ph1 <= 1'b1;
            input_ph2 <= 1'b1;
            demod_ph1 <= 1'b1;
            demod_ph2 <= 1'b1;
            track     <= 1'b0;
        end else begin
            count <= count + 6'd1;
            if (count == 6'd63)
                chopping <= 1'b1;
            settle    <= !(chopping || count == 6'd63);
            ph1       <= !chopping || (count >= 6'd1 && count <= 6'd31);
            ph2       <= !chopping || (count >= 6'd33);
            // input chopper, open in the fast window
            input_ph1 <= !chopping || (!rrl_fast && count >= 6'd1 && count <= 6'd31);
            input_ph2 <= !chopping || (!rrl_fast && count >= 6'd33);
            // demodulator, held in its dead state while the input's first step settles
            demod_ph1 <= !chopping || (!demod_hold && count >= 6'd1 && count <= 6'd31);
            demod_ph2 <= !chopping || (!demod_hold && count >= 6'd33);
            // adc window, 22 clocks into each phase and ending one clock before it falls
            track     <= chopping && ((count >= 6'd23 && count <= 6'd30) || (count >= 6'd55 && count <= 6'd62));
        end
    end

    // ripple-reduction loop
    // Only the reset sets rrl_clear, since a later settle sequence must keep the integrator's charge.
    // The count 0 right after settle is counted as well, which makes rrl_fast fall with ph2 at the
    // end of period FAST_PERIODS rather than one period later.
    // input_join rises with the first ph1 and falls with rrl_fast, one clock after the input phases
    // fall and one clock before input_ph1 rises, so the join never conducts with the input chopper.
    // demod_hold covers the HOLD_PERIODS periods that follow the fall of rrl_fast, in which the input
    // chopper closes and the output moves to the input as a step. A step's sense charge would otherwise
    // be taken as an offset and removed only at the slow rate.
    logic [3:0] fast_periods;
    logic [1:0] hold_periods;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rrl_clear    <= 1'b1;
            rrl_fast     <= 1'b1;
            input_join   <= 1'b0;
            fast_periods <= 4'd0;
            demod_hold   <= 1'b0;
            hold_periods <= 2'd0;
        end else begin
            if (count == 6'd63)
                rrl_clear <= 1'b0;

            if (chopping && count == 6'd1 && rrl_fast)
                input_join <= 1'b1;

            if (chopping && count == 6'd0 && rrl_fast) begin
                fast_periods <= fast_periods + 4'd1;
                if (fast_periods == FAST_PERIODS) begin
                    rrl_fast   <= 1'b0;
                    input_join <= 1'b0;
                    demod_hold <= 1'b1;
                end
            end

            if (chopping && count == 6'd0 && demod_hold) begin
                hold_periods <= hold_periods + 2'd1;
                if (hold_periods == HOLD_PERIODS - 2'd1)
                    demod_hold <= 1'b0;
            end
        end
    end

endmodule
