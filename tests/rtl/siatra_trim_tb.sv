// Self-checking bench of siatra_trim around a model of the replica loop.
// Runs in Verilator (benches/logic_sim.py, `verilator --binary`) and in Icarus
// (tests/test_trim_logic.py); every check compares with === against a known value,
// so in Icarus an unknown output fails too. Prints `checks = N` and `failures = N`.

`timescale 1ns / 1ps

module siatra_trim_tb;

    localparam int SETTLE = 4;          // the RTL's default, as the d_cosim wrapper has it
    localparam int PERIOD_NS = 1000;    // clk 1 MHz, the product's trim clock
    // A compare's code is decided SETTLE + 1 clocks after it is set, and COMP passes two
    // synchroniser flops first: COMP must be settled within 3 periods of the code.
    localparam int FAST_NS = 150;       // replica and comparator at the tester's current
    localparam int SLOW_NS = 2500;      // a slow replica, half a period inside that budget
    // Clocks from trim_start to trim_done: four bit compares and the end-stop compare
    localparam int SEARCH_CLOCKS = 5 * (SETTLE + 1);
    localparam logic [3:0] CODE_RESET = 4'd8;

    logic       clk;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       code_load = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       comp;
    logic [3:0] code_out;
    logic       trim_en, trim_done, trim_fail;

    int checks = 0;
    int failures = 0;

    // REPLICA LOOP MODEL
    // The replica reads high (COMP = 1) while the code is below the threshold code, that
    // is, while VG_ON is still too low for the target resistance. The comparator is off
    // and reads 0 while TRIM_EN = 0 (xschem/comparator.sch holds its output low), and
    // COMP follows the code after comp_delay_ns (FAST_NS or SLOW_NS). Mode LOOP follows
    // the threshold; STUCK0 and STUCK1 hold COMP whatever the code, as with IREP open or
    // a dead comparator.
    typedef enum int {LOOP, STUCK0, STUCK1} comp_mode_t;

    int         threshold = 8;
    comp_mode_t comp_mode = LOOP;
    int         comp_delay_ns = FAST_NS;
    logic       comp_ideal, comp_fast, comp_slow;

    function automatic logic reads_high(input logic [3:0] code, input logic enabled);
        case (comp_mode)
            STUCK0:  return 1'b0;
            STUCK1:  return 1'b1;
            default: return enabled && (int'(code) < threshold);
        endcase
    endfunction

    always_comb comp_ideal = reads_high(code_out, trim_en);

    assign #(FAST_NS) comp_fast = comp_ideal;
    assign #(SLOW_NS) comp_slow = comp_ideal;
    assign comp = (comp_delay_ns == SLOW_NS) ? comp_slow : comp_fast;

    siatra_trim #(.SETTLE(SETTLE)) dut (.*);

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // EXPECTED SEARCH
    // The code under compare at bit step 0..3, and at step 4 the landed code: MSB first,
    // each trial bit kept while the model reads high at that trial code.
    function automatic logic [3:0] search_code(input int step);
        logic [3:0] code = 4'd0;
        for (int b = 3; b >= 0; b--) begin
            code[b] = 1'b1;
            if (step == 3 - b) return code;
            if (!reads_high(code, 1'b1)) code[b] = 1'b0;
        end
        return code;
    endfunction

    // The landing code in closed form, apart from the search: the last code still reading
    // high, clamped to the code range; it ends against a stop at code 15 reading high or
    // at code 0 reading low.
    function automatic int landing(input int t);
        if (t <= 0) return 0;
        if (t > 15) return 15;
        return t - 1;
    endfunction

    // CHECKS
    task automatic check(input string what, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: code_out %b trim_en %b trim_done %b trim_fail %b",
                     what, code_out, trim_en, trim_done, trim_fail);
        end
    endtask

    task automatic check_outputs(input string what, input logic [3:0] code, input logic en,
                                 input logic done, input logic fail);
        check($sformatf("%s (expect code %0d en %b done %b fail %b)", what, code, en, done, fail),
              code_out === code && trim_en === en && trim_done === done && trim_fail === fail);
    endtask

    // One search from trim_start, checked at every clock against the expected code under
    // compare, TRIM_EN and the flags. code_load pulses at clock load_at (none if < 0), and
    // trim_start again at clock restart_at; neither may disturb a search.
    task automatic run_search(input string what, input int expect_code, input logic expect_fail,
                              input int load_at = -1, input int restart_at = -1);
        logic [3:0] code;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        for (int c = 0; c <= SEARCH_CLOCKS; c++) begin
            if (c > 0) @(negedge clk);
            code_load  = (c == load_at);
            trim_start = (c == restart_at);
            if (c == load_at) code_in = ~search_code(4);
            code = search_code((c < 4 * (SETTLE + 1)) ? c / (SETTLE + 1) : 4);
            if (c < SEARCH_CLOCKS)
                check_outputs($sformatf("%s: clock %0d of the search", what, c),
                              code, 1'b1, 1'b0, 1'b0);
            else
                check_outputs($sformatf("%s: done", what), 4'(expect_code), 1'b0, 1'b1,
                              expect_fail);
        end
        code_load  = 1'b0;
        trim_start = 1'b0;
        check($sformatf("%s: the search's own landing is %0d", what, expect_code),
              search_code(4) === 4'(expect_code));
        repeat (3) @(negedge clk);
        check_outputs({what, ": held after done"}, 4'(expect_code), 1'b0, 1'b1, expect_fail);
    endtask

    // The DUT's state encoding (IDLE, SEARCH, CHECK in the RTL's enum), read through the
    // hierarchy only to show that each reset case is taken in the state it names.
    localparam int IDLE_STATE = 0;
    localparam int SEARCH_STATE = 1;
    localparam int CHECK_STATE = 2;

    // Reset asserted between clock edges, at clock `at` of a search (at < 0: idle after the
    // search ended), with trim_start and code_load pulsed while it is held; then released
    // off the clock edge. Two clocks after release the logic must be idle at code 8, and
    // a search from there must land as expected.
    task automatic reset_in(input string where, input int at, input int state);
        threshold = 11;
        comp_mode = LOOP;
        if (at < 0) begin
            run_search({where, ": the search before reset"}, 10, 1'b0);
        end else begin
            @(negedge clk) trim_start = 1'b1;
            @(negedge clk) trim_start = 1'b0;
            repeat (at) @(negedge clk);
        end
        check($sformatf("%s: the logic is in state %0d before reset", where, state),
              int'(dut.state) == state);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #1 check_outputs({where, ": reset acts at once"}, CODE_RESET, 1'b0, 1'b0, 1'b0);
        code_in = 4'd3;
        @(negedge clk) begin trim_start = 1'b1; code_load = 1'b1; end
        @(negedge clk) begin trim_start = 1'b0; code_load = 1'b0; end
        check_outputs({where, ": held in reset with trim_start and code_load"},
                      CODE_RESET, 1'b0, 1'b0, 1'b0);
        #(PERIOD_NS / 3) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs({where, ": idle after release"}, CODE_RESET, 1'b0, 1'b0, 1'b0);
        run_search({where, ": search after reset"}, 10, 1'b0);
    endtask

    // SEQUENCE
    initial begin
        // rst_n starts high and falls, so the asynchronous reset sees an edge
        rst_n = 1'b1;
        #(2 * PERIOD_NS + PERIOD_NS / 4) rst_n = 1'b0;
        #(2 * PERIOD_NS) check_outputs("in reset", CODE_RESET, 1'b0, 1'b0, 1'b0);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs("idle after reset", CODE_RESET, 1'b0, 1'b0, 1'b0);

        // Every landing code, threshold 0 to 16, with a fast and a slow replica
        for (int d = 0; d < 2; d++) begin
            comp_delay_ns = (d == 0) ? FAST_NS : SLOW_NS;
            comp_mode = LOOP;
            for (int t = 0; t <= 16; t++) begin
                threshold = t;
                run_search($sformatf("threshold %0d, COMP after %0d ns", t, comp_delay_ns),
                           landing(t), (t == 0) || (t > 15));
            end
        end
        comp_delay_ns = FAST_NS;

        // Beyond the code range, and COMP stuck as with IREP open or the comparator unpowered
        threshold = 40;
        run_search("threshold beyond code 15", 15, 1'b1);
        comp_mode = STUCK0;
        run_search("COMP stuck at 0", 0, 1'b1);
        comp_mode = STUCK1;
        run_search("COMP stuck at 1", 15, 1'b1);

        // code_load and trim_start while a search runs: ignored, in SEARCH and at the
        // end-stop compare's last clock (CHECK)
        comp_mode = LOOP;
        threshold = 6;
        run_search("code_load during the bit compares", 5, 1'b0, 7);
        run_search("code_load at the end-stop compare", 5, 1'b0, SEARCH_CLOCKS - 1);
        run_search("trim_start again during a search", 5, 1'b0, -1, 12);

        // code_load after a search restores each code and clears the flags
        for (int k = 0; k < 16; k++) begin
            code_in = 4'(k);
            @(negedge clk) code_load = 1'b1;
            @(negedge clk) code_load = 1'b0;
            check_outputs($sformatf("code_load of %0d", k), 4'(k), 1'b0, 1'b0, 1'b0);
        end
        code_in = 4'd2;
        repeat (5) @(negedge clk);
        check_outputs("code held while code_in moves without code_load", 4'd15, 1'b0, 1'b0, 1'b0);
        threshold = 0;
        run_search("a failed search before code_load", 0, 1'b1);
        code_in = 4'd9;
        @(negedge clk) code_load = 1'b1;
        @(negedge clk) code_load = 1'b0;
        check_outputs("code_load after a failed search", 4'd9, 1'b0, 1'b0, 1'b0);

        // trim_start and code_load on the same clock: the search starts
        threshold = 13;
        code_in = 4'd1;
        @(negedge clk) begin trim_start = 1'b1; code_load = 1'b1; end
        @(negedge clk) begin trim_start = 1'b0; code_load = 1'b0; end
        check_outputs("trim_start with code_load starts the search", 4'd8, 1'b1, 1'b0, 1'b0);
        wait (trim_done === 1'b1);
        @(negedge clk) check_outputs("trim_start with code_load lands", 4'd12, 1'b0, 1'b1, 1'b0);

        // Reset asserted in each state
        reset_in("reset in IDLE", -1, IDLE_STATE);
        reset_in("reset in SEARCH", 2 * (SETTLE + 1) + 2, SEARCH_STATE);
        reset_in("reset in CHECK", 4 * (SETTLE + 1) + 2, CHECK_STATE);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS %0d checks", checks);
        $finish;
    end

    // Watchdog on simulated clocks: every search ends within SEARCH_CLOCKS, so a bench
    // still running after 20,000 clocks is stuck, and crashes.
    initial begin
        #(20_000 * PERIOD_NS);
        $fatal(1, "FAIL watchdog: the bench did not finish in 20000 clocks");
    end

endmodule
