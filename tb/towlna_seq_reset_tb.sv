// Reset test of towlna_seq: from unknown flops, rst_n alone must give known outputs
`timescale 1ns / 1ps

module towlna_seq_reset_tb;

    logic tclk = 1'b0;
    logic rst_n = 1'b1;
    logic run = 1'b1;
    logic test_en, test_sel1, test_sel0;

    towlna_seq dut (.*);

    int unknown = 0;

    // X or Z on any output counts
    task automatic count(string when);
        logic [2:0] seen;
        seen = {test_en, test_sel1, test_sel0};
        for (int index = 0; index < 3; index++)
            if ($isunknown(seen[index])) begin
                unknown++;
                $display("unknown output at %0t, %s: %b", $time, when, seen);
            end
    endtask

    initial begin
        // no clock edge before the reset, so that only rst_n can clear the flops
        $timeformat(-9, 0, " ns", 0);
        #20;
        if (!$isunknown(dut.state)) begin
            $display("the register starts known (%b), so the reset is not tested", dut.state);
            $fatal(1);
        end

        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #10 count("after the reset");
        repeat (6) begin
            tclk = 1'b1;
            #5 count("after a step");
            #45 tclk = 1'b0;
            #50;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
