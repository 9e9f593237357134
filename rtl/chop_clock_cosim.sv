module chop_clock_cosim (
    input  logic [1:0]  inputs,
    output logic [10:0] outputs
);

    // The d_cosim pins are taken most significant bit first, so an instance lists [rst_n clk] and
    // [demod_ph2 demod_ph1 input_join input_ph2 input_ph1 rrl_fast rrl_clear track settle ph2 ph1].
    // Single vectors are used because vlnggen does not keep the order of scalar ports.
    chop_clock divider (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .ph1       (outputs[0]),
        .ph2       (outputs[1]),
        .settle    (outputs[2]),
        .track     (outputs[3]),
        .rrl_clear (outputs[4]),
        .rrl_fast  (outputs[5]),
        .input_ph1 (outputs[6]),
        .input_ph2 (outputs[7]),
        .input_join(outputs[8]),
        .demod_ph1 (outputs[9]),
        .demod_ph2 (outputs[10])
    );

endmodule
