// Phase generator for ngspice d_cosim
`timescale 1ns / 1ps

module phase_gen_cosim (
    input  logic [4:0] inputs,
    output logic [6:0] phases
);

    logic restore, clamp;

    // pack the ports as one vector each, in the order the decks bridge them
    phase_gen generator (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .t0_clocks (inputs[4:2]),
        .restore   (restore),
        .clamp     (clamp),
        .integrate (phases[2]),
        .hold      (phases[3]),
        .ccd_reset (phases[4]),
        .transfer  (phases[5]),
        .adc_strobe(phases[6])
    );

    // Send restore and clamp inverted, so that the deck's inverters hold
    // them high while d_cosim still shows zeros at the operating point: the
    // reset state, in which every analog node has a DC path.
    assign phases[0] = ~restore;
    assign phases[1] = ~clamp;

endmodule
