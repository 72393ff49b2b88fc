// ----------------------------------------------------------------------------
// loop_ctrl_tb.sv    self-checking Icarus testbench of loop_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_ctrl_tb;

    localparam real PERIOD = 20.0;

    logic       clk  = 1'b1;
    logic       en;
    logic       test = 1'b0;
    logic       dec  = 1'b0;
    logic       ovp  = 1'b0;
    logic [2:0] pump_en;
    logic       bleed_en;

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;

    // Reference model state
    int model_strength = 7;
    int model_below    = 0;
    int model_above    = 0;
    int model_pump     = 0;
    int model_bleed    = 0;

    loop_ctrl dut (
        .CLK     (clk),
        .EN      (en),
        .TEST    (test),
        .DEC     (dec),
        .OVP     (ovp),
        .PUMP_EN (pump_en),
        .BLEED_EN(bleed_en)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    task automatic model_reset();
        model_strength = 7;
        model_below    = 0;
        model_above    = 0;
        model_pump     = 0;
        model_bleed    = 0;
    endtask

    task automatic model_step(input logic d_in, input logic ovp_in, input logic test_in);
        int below;
        below       = d_in && !ovp_in && !test_in;
        model_pump  = below ? model_strength : 0;
        model_bleed = (!test_in && (ovp_in || (!below && model_strength == 1))) ? 1 : 0;
        if (ovp_in && !test_in) begin
            model_strength = 1;
            model_below    = 0;
            model_above    = 0;
        end else if (below) begin
            model_above = 0;
            model_below = model_below + 1;
            if (model_below == 6) begin
                model_below = 0;
                if (model_strength < 7) model_strength = model_strength + 1;
            end
        end else begin
            model_below = 0;
            model_above = model_above + 1;
            if (model_above == 4) begin
                model_above = 0;
                if (model_strength > 1) model_strength = model_strength - 1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check_outputs(input string label);
        checks = checks + 1;
        if ((^{pump_en, bleed_en}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            failures        = failures + 1;
            $display("FAIL %s: unknown output pump_en=%b bleed_en=%b at %0t", label, pump_en, bleed_en, $time);
        end else if (pump_en !== model_pump[2:0] || bleed_en !== model_bleed[0]) begin
            failures = failures + 1;
            $display("FAIL %s: pump_en=%0d bleed_en=%0d, expected %0d %0d (S=%0d) at %0t",
                     label, pump_en, bleed_en, model_pump, model_bleed, model_strength, $time);
        end
    endtask

    task automatic expect_value(input string label, input int got, input int want);
        checks = checks + 1;
        if (got != want) begin
            failures = failures + 1;
            $display("FAIL %s: got %0d, expected %0d at %0t", label, got, want, $time);
        end
    endtask

    // Inputs change just after the rising edge, away from the sampling edge.
    // The previous outputs are checked just before the falling edge, so they
    // must hold through the high half, and the new ones just after it.
    task automatic cycle(input logic d_in, input logic ovp_in, input logic test_in, input string label);
        dec  = d_in;
        ovp  = ovp_in;
        test = test_in;
        #(PERIOD / 2 - 2);
        check_outputs({label, " held"});
        @(negedge clk);
        model_step(d_in, ovp_in, test_in);
        #1;
        check_outputs(label);
        @(posedge clk);
        #1;
    endtask

    task automatic run_cycles(input int count, input logic d_in, input logic ovp_in,
                              input logic test_in, input string label);
        for (int i = 0; i < count; i++) cycle(d_in, ovp_in, test_in, label);
    endtask

    task automatic reset_dut();
        @(posedge clk);
        #3;
        en = 1'b0;
        model_reset();
        #1;
        check_outputs("reset asynchronous");
        repeat (2) @(negedge clk);
        #1;
        check_outputs("reset held");
        @(posedge clk);
        #1;
        en = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        en = 1'b0;
        #1;
        check_outputs("reset at start");
        repeat (3) @(negedge clk);
        @(posedge clk);
        #1;
        en = 1'b1;

        // Strength holds at 7 on belows
        run_cycles(13, 1'b1, 1'b0, 1'b0, "belows at S=7");
        expect_value("S after belows at 7", dut.strength, 7);

        // Four aboves lower the strength by one
        run_cycles(4, 1'b0, 1'b0, 1'b0, "four aboves");
        expect_value("S after four aboves", dut.strength, 6);
        run_cycles(1, 1'b1, 1'b0, 1'b0, "below at S=6");

        // Three aboves and a below leave it
        run_cycles(3, 1'b0, 1'b0, 1'b0, "three aboves");
        run_cycles(1, 1'b1, 1'b0, 1'b0, "run broken");
        expect_value("S after broken above run", dut.strength, 6);

        // Down to the lower limit, bleed only there
        run_cycles(24, 1'b0, 1'b0, 1'b0, "aboves to S=1");
        expect_value("S at lower limit", dut.strength, 1);
        run_cycles(8, 1'b0, 1'b0, 1'b0, "aboves at S=1");
        expect_value("S held at 1", dut.strength, 1);

        // Five belows and an above leave it, six raise it
        run_cycles(5, 1'b1, 1'b0, 1'b0, "five belows");
        run_cycles(1, 1'b0, 1'b0, 1'b0, "run broken");
        expect_value("S after broken below run", dut.strength, 1);
        run_cycles(6, 1'b1, 1'b0, 1'b0, "six belows");
        expect_value("S after six belows", dut.strength, 2);
        run_cycles(36, 1'b1, 1'b0, 1'b0, "belows to S=7");
        expect_value("S at upper limit", dut.strength, 7);

        // OVP forces above, drops to S=1 at once and turns the bleed on
        run_cycles(1, 1'b1, 1'b1, 1'b0, "OVP at S=7");
        expect_value("S after one OVP cycle", dut.strength, 1);
        expect_value("bleed on the OVP cycle", bleed_en, 1);
        run_cycles(29, 1'b1, 1'b1, 1'b0, "OVP forcing");
        expect_value("S after OVP", dut.strength, 1);
        run_cycles(6, 1'b1, 1'b0, 1'b0, "six belows after OVP");
        expect_value("S climbs again after OVP", dut.strength, 2);

        // TEST masks OVP
        run_cycles(2, 1'b0, 1'b1, 1'b1, "OVP in TEST");
        expect_value("no bleed in TEST", bleed_en, 0);

        // TEST holds pump and bleed off
        run_cycles(6, 1'b1, 1'b0, 1'b1, "TEST with DEC high");
        run_cycles(6, 1'b0, 1'b0, 1'b1, "TEST with DEC low");

        // Asynchronous reset in mid run
        run_cycles(3, 1'b1, 1'b0, 1'b0, "belows before reset");
        reset_dut();
        run_cycles(2, 1'b1, 1'b0, 1'b0, "belows after reset");

        // Random decisions against the model
        for (int i = 0; i < 4000; i++) begin
            logic d_in, ovp_in, test_in;
            d_in    = ($urandom % 100) < 55;
            ovp_in  = ($urandom % 100) < 3;
            test_in = ($urandom % 100) < 2;
            cycle(d_in, ovp_in, test_in, "random");
            if (($urandom % 1000) == 0) reset_dut();
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "loop_ctrl bench failed");
        $finish;
    end

endmodule
