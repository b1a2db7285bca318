// Test-mode sequencer of towlna. Each rising edge of tclk steps the analog test mux
// through OFF, DET, REF, SENSE1 and SENSE2, and SENSE2 holds until the sequencer is cleared.
// A low rst_n or a low run clears it to OFF at once, and run also gates the outputs, so
// with run low or floating the amplifier is in normal operation whatever the flops hold.
// The state register holds the select bits themselves (test_en, test_sel1, test_sel0).

module towlna_seq (
    input  logic tclk,
    input  logic rst_n,
    input  logic run,
    output logic test_en,
    output logic test_sel1,
    output logic test_sel0
);

    // select codes, (test_en, test_sel1, test_sel0)
    localparam logic [2:0] OFF    = 3'b000;
    localparam logic [2:0] DET    = 3'b100;
    localparam logic [2:0] REF    = 3'b111;
    localparam logic [2:0] SENSE1 = 3'b101;
    localparam logic [2:0] SENSE2 = 3'b110;

    logic [2:0] state, state_next;

    // run clears the register as well as rst_n; it never reaches the clock
    logic clear_n;
    assign clear_n = rst_n & run;

    // next state
    // The codes 001, 010 and 011 keep test_en low, so the mux shows nothing while the
    // register holds one, and the next edge takes it to OFF.
    always_comb begin
        case (state)
            OFF:     state_next = DET;
            DET:     state_next = REF;
            REF:     state_next = SENSE1;
            SENSE1:  state_next = SENSE2;
            SENSE2:  state_next = SENSE2;
            default: state_next = OFF;
        endcase
        if (!run)
            state_next = OFF;
    end

    always_ff @(posedge tclk or negedge clear_n) begin
        if (!clear_n)
            state <= OFF;
        else
            state <= state_next;
    end

    // outputs, gated by run
    assign test_en   = run & state[2];
    assign test_sel1 = run & state[1];
    assign test_sel0 = run & state[0];

endmodule
