// Self-checking testbench of siatra_trim with a behavioural comparator on a threshold code.

`timescale 1ns / 1ps

module siatra_trim_tb;

    localparam int SETTLE = 4;
    localparam real PERIOD = 1000.0;  // 1 MHz
    localparam int COMP_DELAY = 150;  // comparator and replica response, ns

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic       code_load = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       comp;
    logic [3:0] code_out;
    logic       trim_en, trim_done, trim_fail;

    int  checks = 0;
    int  failures = 0;
    int  unknown_outputs = 0;

    // COMPARATOR MODEL
    // COMP = 1 while the code sits below the threshold (replica still high).
    // Mode 0 follows the threshold, 1 holds COMP at 0, 2 holds it at 1.
    int   threshold = 8;
    int   comp_mode = 0;
    logic comp_ideal;

    always_comb
        case (comp_mode)
            1:       comp_ideal = 1'b0;
            2:       comp_ideal = 1'b1;
            default: comp_ideal = (int'(code_out) < threshold);
        endcase

    assign #(COMP_DELAY) comp = comp_ideal;

    siatra_trim #(.SETTLE(SETTLE)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic check(input string what, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: code_out %0d trim_done %b trim_fail %b trim_en %b",
                     what, code_out, trim_done, trim_fail, trim_en);
        end
    endtask

    task automatic check_known(input string what);
        checks++;
        // A reduction is x when any bit is x or z
        if ((^{code_out, trim_en, trim_done, trim_fail}) === 1'bx) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %s: unknown output code_out %b trim_en %b trim_done %b trim_fail %b",
                     what, code_out, trim_en, trim_done, trim_fail);
        end
    endtask

    task automatic run_search(input string what, input int expect_code, input logic expect_fail);
        int cycles;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        check({what, ": TRIM_EN high while busy"}, trim_en === 1'b1 && trim_done === 1'b0);
        cycles = 0;
        while (trim_done !== 1'b1 && cycles < 200) begin
            @(negedge clk);
            cycles++;
            if (trim_done !== 1'b1) check_known({what, ": during search"});
        end
        check({what, ": finished"}, trim_done === 1'b1);
        check({what, ": TRIM_EN low when done"}, trim_en === 1'b0);
        check($sformatf("%s: code %0d", what, expect_code), code_out === 4'(expect_code));
        check($sformatf("%s: trim_fail %b", what, expect_fail), trim_fail === expect_fail);
        check_known({what, ": after search"});
    endtask

    // SEQUENCE
    initial begin
        // Reset: outputs known and at their reset values
        #(3 * PERIOD);
        check_known("in reset");
        check("reset code 8", code_out === 4'd8 && trim_en === 1'b0
                              && trim_done === 1'b0 && trim_fail === 1'b0);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_known("after reset");
        check("idle after reset", code_out === 4'd8 && trim_en === 1'b0);

        // Every threshold in range; the search keeps the last code still reading high
        for (int t = 0; t <= 16; t++) begin
            threshold = t;
            comp_mode = 0;
            run_search($sformatf("threshold %0d", t), (t == 0) ? 0 : (t > 15 ? 15 : t - 1),
                       (t == 0) || (t > 15));
        end

        // Beyond the range
        threshold = 40;
        run_search("threshold beyond code 15", 15, 1'b1);

        // COMP stuck, as with IREP open or the comparator unpowered
        comp_mode = 1;
        run_search("COMP stuck at 0", 0, 1'b1);
        comp_mode = 2;
        run_search("COMP stuck at 1", 15, 1'b1);

        // Restore a fused code
        comp_mode = 0;
        threshold = 6;
        run_search("before code_load", 5, 1'b0);
        code_in = 4'd11;
        @(negedge clk) code_load = 1'b1;
        @(negedge clk) code_load = 1'b0;
        check("code_load restores 11", code_out === 4'd11 && trim_en === 1'b0
                                      && trim_fail === 1'b0);
        code_in = 4'd2;
        repeat (5) @(negedge clk);
        check("code holds after code_load", code_out === 4'd11);

        // Reset in the middle of a search
        threshold = 13;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        repeat (7) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check("asynchronous reset mid-search", code_out === 4'd8 && trim_en === 1'b0
                                              && trim_done === 1'b0);
        check_known("reset mid-search");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        run_search("search after reset", 12, 1'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0) $display("PASS %0d checks", checks);
        $finish;
    end

    // Watchdog
    initial begin
        #(10_000 * PERIOD);
        $display("FAIL watchdog: bench did not finish");
        $finish;
    end

endmodule
