// ----------------------------------------------------------------------------
// ctrl_reset.sv    unknown outputs of davgate_ctrl through reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD_NS = 20.0;

    logic       clk    = 1'b0;
    logic       en     = 1'b1;
    logic       test   = 1'b1;
    logic       dec    = 1'b0;
    logic       ovp    = 1'b0;
    logic       sar_go = 1'b1;
    logic [5:0] trim   = 6'b101101;
    bit         clock  = 1'b0;

    logic [2:0] pump_en;
    logic       bleed_en;
    logic       search;
    logic       sar_done;
    logic [5:0] sar_code;
    logic [5:0] trim_code;

    logic [17:0] outputs;
    logic [17:0] unknown = '0;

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

    assign outputs = {pump_en, bleed_en, search, sar_done, sar_code, trim_code};

    always #(PERIOD_NS / 2) if (clock) clk = ~clk;

    // Each output bit that is ever x or z is counted once
    task automatic sample();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    // Decisions alternate, with a run of three highs so the pump steps
    int edges = 0;

    always @(posedge clk) begin
        edges++;
        dec <= #2 (edges % 4 != 0);
    end

    initial begin
        // Reset with the clock stopped, then running
        #5;
        en = 1'b0;
        #5;
        sample();
        clock = 1'b1;
        repeat (2) @(posedge clk);
        #3;
        sample();

        // Test mode search, then the loop out of test mode
        en = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #3 sample();
            @(negedge clk);
            #3 sample();
        end
        test = 1'b0;
        ovp  = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #3 sample();
        end
        ovp = 1'b0;
        repeat (8) begin
            @(posedge clk);
            #3 sample();
            @(negedge clk);
            #3 sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
