// ----------------------------------------------------------------------------
// ctrl_bench.sv    self-checking testbench of davgate_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Comparator model
// ----------------------------------------------------------------------------

module comparator_model #(
    parameter real SETTLE_NS = 5.7,
    parameter real DELAY_NS  = 2.0
) (
    input  logic       CLK,
    input  logic       SEARCH,
    input  logic [5:0] TRIM_CODE,
    output logic       DEC
);

    // The half unit takes half an LSB off the correction while SEARCH is
    // high, so the decision flips half an LSB early and the search rounds to
    // the nearest code.
    localparam real HALF_UNIT = -0.5;

    real  offset     = 0.0;
    logic stuck_high = 1'b0;
    logic stuck_low  = 1'b0;

    real target     = 0.0;
    real departure  = 0.0;
    real changed_at = 0.0;

    initial DEC = 1'b0;

    // Correction now, in LSB, relaxing from its last value to the target
    function automatic real correction();
        return target + (departure - target) * $exp(-($realtime - changed_at) / SETTLE_NS);
    endfunction

    always @(TRIM_CODE or SEARCH) begin
        departure  = correction();
        changed_at = $realtime;
        if ((^{TRIM_CODE, SEARCH}) === 1'bx)
            target = 0.0;
        else
            target = $itor($signed(TRIM_CODE)) + (SEARCH ? HALF_UNIT : 0.0);
    end

    // Decision on the rising edge
    always @(posedge CLK) begin
        logic decision;
        decision = stuck_high || (!stuck_low && offset > correction());
        DEC <= #(DELAY_NS) decision;
    end

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------

module ctrl_bench;

    localparam real PERIOD_NS      = 20.0;
    localparam int  SETTLE_CYCLES  = 3;
    localparam int  SEARCH_CYCLES  = 6 * SETTLE_CYCLES;
    localparam int  TIMEOUT_CYCLES = 40;

    logic       clk    = 1'b0;
    logic       en     = 1'b1;
    logic       test   = 1'b0;
    logic       ovp    = 1'b0;
    logic       sar_go = 1'b0;
    logic [5:0] trim   = '0;

    logic       dec;
    logic [2:0] pump_en;
    logic       bleed_en;
    logic       search;
    logic       sar_done;
    logic [5:0] sar_code;
    logic [5:0] trim_code;

    logic       early_dec;
    logic [2:0] early_pump_en;
    logic       early_bleed_en;
    logic       early_search;
    logic       early_sar_done;
    logic [5:0] early_sar_code;
    logic [5:0] early_trim_code;

    int failures       = 0;
    int checks         = 0;
    int search_cycles  = 0;
    int done_rises     = 0;
    int early_searches = 0;
    int early_misses   = 0;
    bit monitoring     = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Design and its comparator
    // ------------------------------------------------------------------------

    davgate_ctrl dut (
        .CLK       (clk),
        .EN        (en),
        .TEST      (test),
        .DEC       (dec),
        .OVP       (ovp),
        .SAR_GO    (sar_go),
        .TRIM      (trim),
        .PUMP_EN   (pump_en),
        .BLEED_EN  (bleed_en),
        .SEARCH    (search),
        .SAR_DONE  (sar_done),
        .SAR_CODE  (sar_code),
        .TRIM_CODE (trim_code)
    );

    comparator_model comparator (
        .CLK       (clk),
        .SEARCH    (search),
        .TRIM_CODE (trim_code),
        .DEC       (dec)
    );

    // ------------------------------------------------------------------------
    // Early-read variant
    // ------------------------------------------------------------------------

    // The same top with one settling cycle reads each decision 10 ns after
    // its code changed. It must miss some codes, or the bench could not see
    // an unsettled read.
    davgate_ctrl early (
        .CLK       (clk),
        .EN        (en),
        .TEST      (test),
        .DEC       (early_dec),
        .OVP       (ovp),
        .SAR_GO    (sar_go),
        .TRIM      (trim),
        .PUMP_EN   (early_pump_en),
        .BLEED_EN  (early_bleed_en),
        .SEARCH    (early_search),
        .SAR_DONE  (early_sar_done),
        .SAR_CODE  (early_sar_code),
        .TRIM_CODE (early_trim_code)
    );

    defparam early.sar.SETTLE_CYCLES = 1;

    comparator_model early_comparator (
        .CLK       (clk),
        .SEARCH    (early_search),
        .TRIM_CODE (early_trim_code),
        .DEC       (early_dec)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Reference synchroniser of SAR_GO
    logic go_meta   = 1'b0;
    logic go        = 1'b0;
    logic go_before = 1'b0;
    logic test_seen = 1'b0;

    always @(negedge clk or negedge en) begin
        if (!en) begin
            go_meta   <= 1'b0;
            go        <= 1'b0;
            go_before <= 1'b0;
        end else begin
            go_meta   <= sar_go;
            go        <= go_meta;
            go_before <= go;
        end
    end

    always @(negedge clk) test_seen <= test;

    // Checks of every cycle, taken half a period after the falling edge.
    // SEARCH may stay high for one edge after the synchronised SAR_GO falls,
    // because the abort is decided on the edge that follows.
    always @(posedge clk) begin
        if (monitoring) begin
            check(trim_code === (go ? sar_code : trim), "TRIM_CODE is not the selected code");
            if (test_seen)
                check(pump_en === 3'd0 && bleed_en === 1'b0, "pump or bleed enabled in test mode");
            if (search)
                check((go || go_before) && test_seen, "SEARCH high without SAR_GO and TEST");
            check(!(search && sar_done), "SEARCH and SAR_DONE both high");
            if (search)
                search_cycles++;
        end
    end

    always @(posedge sar_done) done_rises++;

    // Trial timing: after each step the code and the half unit must hold for
    // SETTLE_CYCLES falling edges. An abort leaves no SAR_DONE and is exempt,
    // as is the edge on which the synchronised SAR_GO falls and TRIM returns.
    int         edges_held  = 0;
    logic [5:0] code_last   = '0;
    logic       search_last = 1'b0;

    always @(negedge clk) begin
        #1;
        edges_held++;
        if (monitoring && en) begin
            if (search && !search_last) begin
                edges_held = 0;
            end else if (search_last && (trim_code !== code_last || !search)) begin
                if ((search || sar_done) && go)
                    check(edges_held >= SETTLE_CYCLES, "trial read before its code settled");
                edges_held = 0;
            end
        end
        code_last   = trim_code;
        search_last = search;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // Inputs move 5 ns after the rising edge, away from the falling edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    task automatic set_offset(input real offset);
        comparator.offset       = offset;
        early_comparator.offset = offset;
    endtask

    task automatic set_stuck(input logic high, input logic low);
        comparator.stuck_high       = high;
        comparator.stuck_low        = low;
        early_comparator.stuck_high = high;
        early_comparator.stuck_low  = low;
    endtask

    task automatic wait_done();
        for (int cycle = 0; cycle < TIMEOUT_CYCLES && !sar_done; cycle++)
            cycles(1);
    endtask

    // One whole search with TEST high, then SAR_GO dropped
    task automatic run_search(input real offset, input logic [5:0] fused, input int expected);
        logic [5:0] result;

        set_offset(offset);
        trim = fused;
        test = 1'b1;
        cycles(2);

        search_cycles = 0;
        done_rises    = 0;
        sar_go        = 1'b1;
        wait_done();
        check(sar_done, $sformatf("no SAR_DONE, offset %0.2f LSB", offset));
        check(search_cycles == SEARCH_CYCLES,
              $sformatf("SEARCH high %0d cycles, expected %0d", search_cycles, SEARCH_CYCLES));
        check($signed(sar_code) == expected,
              $sformatf("offset %0.2f LSB gave code %0d, expected %0d", offset, $signed(sar_code), expected));

        early_searches++;
        if (!early_sar_done || $signed(early_sar_code) != expected)
            early_misses++;

        // Result held while SAR_GO stays high
        result = sar_code;
        cycles(4);
        check(sar_done && !search && sar_code === result && trim_code === result,
              "result not held while SAR_GO is high");

        // Fused code back once SAR_GO falls
        sar_go = 1'b0;
        cycles(3);
        check(!sar_done, "SAR_DONE still high after SAR_GO fell");
        check(trim_code === trim, "TRIM not passed through after the search");
        check(done_rises == 1, $sformatf("SAR_DONE rose %0d times", done_rises));
    endtask

    // A search stopped after some trials
    task automatic start_search(input real offset, input int trials);
        set_offset(offset);
        test = 1'b1;
        cycles(2);
        search_cycles = 0;
        done_rises    = 0;
        sar_go        = 1'b1;
        for (int cycle = 0; cycle < TIMEOUT_CYCLES && !search; cycle++)
            cycles(1);
        cycles(trials * SETTLE_CYCLES);
        check(search, "search not running before the abort");
    endtask

    task automatic expect_idle(input int count, input string message);
        search_cycles = 0;
        cycles(count);
        check(search_cycles == 0 && !search && done_rises == 0, message);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #1;
        en = 1'b0;
        cycles(3);
        en         = 1'b1;
        monitoring = 1'b1;

        // Loop control runs outside test mode
        set_offset(10.0);
        cycles(3);
        check(pump_en !== 3'd0, "no pump outside test mode with DEC high");
        test = 1'b1;
        cycles(2);

        // Fused code passed through with SAR_GO low
        for (int code = -32; code < 32; code += 9) begin
            trim = 6'(code);
            test = ~test;
            cycles(1);
            check(trim_code === trim, "TRIM not passed through with SAR_GO low");
        end

        // SAR_GO raised with TEST low starts nothing
        test       = 1'b0;
        trim       = 6'd9;
        done_rises = 0;
        sar_go     = 1'b1;
        expect_idle(20, "search started with TEST low");
        check(trim_code === sar_code, "SAR code not selected while SAR_GO is high");

        // TEST raised under a held SAR_GO starts nothing
        test = 1'b1;
        expect_idle(20, "search started without a rising SAR_GO");
        sar_go = 1'b0;
        cycles(3);

        // Offsets across the range, at 0.3 and 0.7 LSB from a code, and past both ends
        run_search(  0.0,  6'd0,    0);
        run_search(  0.3,  6'd0,    0);
        run_search(  0.7,  6'd0,    1);
        run_search( -0.3,  6'd5,    0);
        run_search( -0.7,  6'd5,   -1);
        run_search(  3.3,  6'd31,   3);
        run_search(  7.7,  6'd32,   8);
        run_search( -8.3,  6'd31,  -8);
        run_search( 12.0,  6'd0,   12);
        run_search( 15.3,  6'd0,   15);
        run_search( 15.7,  6'd0,   16);
        run_search( 16.3,  6'd0,   16);
        run_search(-15.7,  6'd0,  -16);
        run_search(-16.3,  6'd0,  -16);
        run_search(-20.3,  6'd44, -20);
        run_search( 24.7,  6'd3,   25);
        run_search( 30.7,  6'd0,   31);
        run_search( 31.3,  6'd0,   31);
        run_search( 31.7,  6'd0,   31);
        run_search( 45.0,  6'd0,   31);
        run_search(-31.7,  6'd0,  -32);
        run_search(-32.3,  6'd0,  -32);
        run_search(-32.7,  6'd0,  -32);
        run_search(-45.0,  6'd0,  -32);

        // An early read must change some codes
        check(early_misses > 0, "a read 10 ns after the code change changes no code");
        $display("ctrl_bench: early-read variant missed %0d of %0d codes", early_misses, early_searches);

        // OVP in test mode leaves pump and bleed off
        ovp = 1'b1;
        run_search(-5.3, 6'd0, -5);
        ovp = 1'b0;

        // Comparator stuck high and stuck low
        set_stuck(1'b1, 1'b0);
        run_search(0.0, 6'd0, 31);
        set_stuck(1'b0, 1'b1);
        run_search(0.0, 6'd0, -32);
        set_stuck(1'b0, 1'b0);

        // SAR_GO dropped in a search
        trim = 6'd7;
        start_search(9.3, 2);
        sar_go = 1'b0;
        cycles(4);
        check(!search && sar_code === 6'd0 && done_rises == 0, "SAR_GO drop did not abort the search");
        check(trim_code === trim, "TRIM not passed through after an abort");
        expect_idle(10, "search resumed after SAR_GO fell");
        run_search(9.3, 6'd7, 9);

        // TEST dropped in a search, then raised again under SAR_GO
        start_search(-11.7, 3);
        test = 1'b0;
        cycles(2);
        check(!search && sar_code === 6'd0 && done_rises == 0, "TEST drop did not abort the search");
        check(trim_code === 6'd0, "SAR code not selected after a TEST abort");
        test = 1'b1;
        expect_idle(20, "search resumed without a rising SAR_GO");
        sar_go = 1'b0;
        cycles(3);
        run_search(-11.7, 6'd7, -12);

        // EN dropped in a search
        start_search(21.3, 2);
        en = 1'b0;
        #1;
        check(pump_en === 3'd0 && bleed_en === 1'b0 && !search && !sar_done && sar_code === 6'd0,
              "outputs not reset by EN");
        check(trim_code === trim, "TRIM not passed through in reset");
        cycles(2);
        sar_go = 1'b0;
        cycles(1);
        en = 1'b1;
        expect_idle(10, "search started after reset");
        run_search(21.3, 6'd7, 21);

        $display("ctrl_bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
