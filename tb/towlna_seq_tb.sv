// Self-checking testbench of towlna_seq against a reference model of the test order
`timescale 1ns / 1ps

module towlna_seq_tb;

    logic tclk = 1'b0;
    logic rst_n = 1'b1;
    logic run = 1'b1;
    logic test_en, test_sel1, test_sel0;

    towlna_seq dut (.*);

    // reference model
    // The model keeps the code that the register should hold and steps it by looking
    // the code up in the test order. A code outside the order goes to OFF.
    localparam logic [14:0] ORDER = {3'b110, 3'b101, 3'b111, 3'b100, 3'b000};
    localparam logic [2:0] CLEARED = 3'b000;

    function automatic logic [2:0] in_order(int place);
        return ORDER[3 * place +: 3];
    endfunction

    logic [2:0] held = CLEARED;

    function automatic logic [2:0] following(logic [2:0] code);
        for (int place = 0; place < 5; place++)
            if (in_order(place) === code)
                return in_order(place < 4 ? place + 1 : 4);
        return CLEARED;
    endfunction

    always @(posedge tclk)
        if (rst_n === 1'b1 && run === 1'b1)
            held = following(held);

    always @(negedge rst_n or negedge run)
        held = CLEARED;

    // checks
    int failures = 0;
    int checks = 0;

    task automatic check(string what);
        logic [2:0] expected, seen;
        expected = run ? held : 3'b000;
        seen = {test_en, test_sel1, test_sel0};
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("miss at %0t, %s: outputs %b, expected %b", $time, what, seen, expected);
        end
    endtask

    // stimulus
    // A pulse rises, is checked 5 ns later and falls at 50 ns, like a 10 MHz tester clock.
    task automatic pulse(string what);
        tclk = 1'b1;
        #5 check(what);
        #45 tclk = 1'b0;
        #50;
    endtask

    task automatic restart();
        run = 1'b1;
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10 check("after a reset");
    endtask

    task automatic step(int count);
        repeat (count) pulse("stepping");
    endtask

    // The register is loaded as if it had powered up holding this code.
    logic [2:0] loaded;

    task automatic load(logic [2:0] code);
        loaded = code;
        force dut.state = loaded;
        #1 release dut.state;
        held = code;
    endtask

    // Both clears fall after time 0, so that the register sees their edges.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #5 rst_n = 1'b0;
        run = 1'b0;
        #15 check("rst_n and run low");
        run = 1'b1;
        #10 check("run high, rst_n low");
        rst_n = 1'b1;
        #10 check("released");

        // every state in order, then SENSE2 held
        step(4);
        repeat (3) pulse("SENSE2 held");

        // clear by rst_n from every state, before any clock edge
        for (int steps = 0; steps < 5; steps++) begin
            restart();
            step(steps);
            rst_n = 1'b0;
            #1 check("rst_n just low");
            pulse("clocked with rst_n low");
            rst_n = 1'b1;
            #10 check("rst_n high again");
            pulse("first step after rst_n");
        end

        // clear by run from every state, before any clock edge
        // run rises again before the next edge, so the register itself must be OFF.
        for (int steps = 0; steps < 5; steps++) begin
            restart();
            step(steps);
            run = 1'b0;
            #1 check("run just low");
            #10 run = 1'b1;
            #1 check("run high again");
            pulse("first step after run");
        end

        // run held low through clock edges
        restart();
        step(2);
        run = 1'b0;
        repeat (6) pulse("run low");
        run = 1'b1;
        #10 check("run high after edges");
        pulse("first step after run low");

        // run and rst_n rising while tclk is high make no step
        restart();
        run = 1'b0;
        #10 tclk = 1'b1;
        #20 run = 1'b1;
        #5 check("run rose with tclk high");
        #25 tclk = 1'b0;
        #50 pulse("next edge after run rose");
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10 tclk = 1'b1;
        #5 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #5 check("rst_n rose with tclk high");
        #35 tclk = 1'b0;
        #50 pulse("next edge after rst_n rose");

        // every power-up code with run low gives all outputs low
        for (int code = 0; code < 8; code++) begin
            run = 1'b0;
            #10 load(code);
            #10 check($sformatf("code %b with run low", code[2:0]));
            pulse($sformatf("code %b with run low, clocked", code[2:0]));
        end

        // every code with run high goes on along the order, and the unused ones to OFF
        for (int code = 0; code < 8; code++) begin
            restart();
            load(code);
            #10 check($sformatf("code %b with run high", code[2:0]));
            pulse($sformatf("step from code %b", code[2:0]));
            pulse($sformatf("second step from code %b", code[2:0]));
        end

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
