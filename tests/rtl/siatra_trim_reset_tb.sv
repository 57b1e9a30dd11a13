// Reset test of siatra_trim in Icarus: no output may be unknown after reset.
// Verilator has no x, so this test is Icarus's (benches/logic_sim.py runs it with vvp).
// Prints `checks = N` and `unknown_outputs = N`; a test that cannot see an unknown, or known
// outputs that are not the reset values, end in $fatal, since $finish(n) leaves vvp's status at 0.

`timescale 1ns / 1ps

module siatra_trim_reset_tb;

    localparam int PERIOD_NS = 1000;  // clk 1 MHz, the product's trim clock

    logic       clk;
    logic       rst_n;
    // Inputs held at known levels as the tester holds them at power-up; COMP reads low
    // while the comparator is off.
    logic       trim_start = 1'b0;
    logic       code_load = 1'b0;
    logic [3:0] code_in = 4'd5;
    logic       comp = 1'b0;
    logic [3:0] code_out;
    logic       trim_en, trim_done, trim_fail;

    int checks = 0;
    int unknown_outputs = 0;

    siatra_trim dut (.*);

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Each output on its own: one count for every output found unknown at a check
    function automatic int unknowns();
        return int'($isunknown(code_out)) + int'($isunknown(trim_en))
             + int'($isunknown(trim_done)) + int'($isunknown(trim_fail));
    endfunction

    task automatic check_known(input string when);
        int found;
        found = unknowns();
        checks++;
        if (found != 0) begin
            unknown_outputs += found;
            $display("FAIL %s: %0d unknown outputs: code_out %b trim_en %b trim_done %b trim_fail %b",
                     when, found, code_out, trim_en, trim_done, trim_fail);
        end
    endtask

    initial begin
        // rst_n starts high: a reset that starts low gives the flops no falling edge.
        // Before it falls the flops hold x, which shows that the test can see one.
        rst_n = 1'b1;
        #(2 * PERIOD_NS + PERIOD_NS / 4);
        if (unknowns() == 0)
            $fatal(1, "FAIL the outputs are known before any reset: this test would see no unknown");
        rst_n = 1'b0;

        // In reset, at once and over clocks
        #1 check_known("at the reset edge");
        for (int c = 0; c < 3; c++) begin
            @(negedge clk);
            check_known($sformatf("clock %0d in reset", c));
        end

        // Released off the clock edge, inputs held: through the reset synchroniser and on
        for (int c = 0; c < 8; c++) begin
            if (c == 0) #(PERIOD_NS / 3) rst_n = 1'b1;
            @(negedge clk);
            check_known($sformatf("clock %0d after release", c));
        end

        // Idle outputs do not hang on COMP: unknown COMP, as from a comparator not yet biased
        comp = 1'bx;
        for (int c = 0; c < 4; c++) begin
            @(negedge clk);
            check_known($sformatf("clock %0d idle with COMP unknown", c));
        end

        // Known but wrong is not this test's figure: the reset never landed, which crashes it
        if (unknowns() == 0 && (code_out !== 4'd8 || trim_en !== 1'b0 || trim_done !== 1'b0 || trim_fail !== 1'b0))
            $fatal(1, "FAIL the logic is not idle at code 8 after reset: code_out %b trim_en %b trim_done %b trim_fail %b",
                   code_out, trim_en, trim_done, trim_fail);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(1000 * PERIOD_NS);
        $fatal(1, "FAIL watchdog: the reset test did not finish in 1000 clocks");
    end

endmodule
