`timescale 1ns / 1ps

// towlna_seq with its pins in one input and one output vector, for ngspice's d_cosim
module towlna_seq_cosim (
    input  logic [2:0] pins,
    output logic [2:0] selects
);

    // pins: tclk, rst_n, run; selects: test_en, test_sel1, test_sel0
    towlna_seq seq (
        .tclk     (pins[2]),
        .rst_n    (pins[1]),
        .run      (pins[0]),
        .test_en  (selects[2]),
        .test_sel1(selects[1]),
        .test_sel0(selects[0])
    );

endmodule
