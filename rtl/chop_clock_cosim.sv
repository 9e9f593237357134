module chop_clock_cosim (
    input  logic [1:0] inputs,
    output logic [8:0] outputs
);

    // The d_cosim pins are taken most significant bit first, so an instance
    // lists [rst_n clk] and [pjoin ph2i ph1i rrl_fast rrl_clear track settle ph2 ph1]. Single vectors
    // are used because vlnggen does not keep the order of scalar ports.
    chop_clock divider (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .ph1       (outputs[0]),
        .ph2       (outputs[1]),
        .settle    (outputs[2]),
        .track     (outputs[3]),
        .rrl_clear (outputs[4]),
        .rrl_fast  (outputs[5]),
        .ph1i      (outputs[6]),
        .ph2i      (outputs[7]),
        .pjoin     (outputs[8])
    );

endmodule
