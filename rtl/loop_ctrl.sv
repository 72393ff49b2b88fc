// ----------------------------------------------------------------------------
// loop_ctrl.sv    pump strength and bleed control of the bias loop
// ----------------------------------------------------------------------------

module loop_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       TEST,
    input  logic       DEC,
    input  logic       OVP,
    output logic [2:0] PUMP_EN,
    output logic       BLEED_EN
);

    localparam logic [2:0] STRENGTH_MAX = 3'd7;
    localparam logic [2:0] STRENGTH_MIN = 3'd1;
    localparam logic [2:0] BELOW_RUN    = 3'd6;
    localparam logic [1:0] ABOVE_RUN    = 2'd3;

    logic [2:0] strength;
    logic [2:0] weakness;
    logic [2:0] below_count;
    logic [1:0] above_count;
    logic       below;

    // Strength is held as its complement, so every register resets to zero and
    // all of them take the falling clock edge without an inverter between.
    assign strength = ~weakness;

    // OVP forces "above" and TEST holds the pump and bleed off
    assign below = DEC & ~OVP & ~TEST;

    // Decision register, falling edge
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            weakness    <= ~STRENGTH_MAX;
            below_count <= '0;
            above_count <= '0;
            PUMP_EN     <= '0;
            BLEED_EN    <= 1'b0;
        end else begin
            PUMP_EN  <= below ? strength : 3'd0;
            BLEED_EN <= ~TEST & (OVP | (~below & (strength == STRENGTH_MIN)));

            // An overvoltage trip drops to the weakest chain at once, because
            // the steps already decided still land after it.
            if (OVP & ~TEST) begin
                weakness    <= ~STRENGTH_MIN;
                below_count <= '0;
                above_count <= '0;
            end else if (below) begin
                above_count <= '0;
                if (below_count == BELOW_RUN - 3'd1) begin
                    below_count <= '0;
                    if (strength != STRENGTH_MAX)
                        weakness <= weakness - 3'd1;
                end else begin
                    below_count <= below_count + 3'd1;
                end
            end else begin
                below_count <= '0;
                if (above_count == ABOVE_RUN) begin
                    above_count <= '0;
                    if (strength != STRENGTH_MIN)
                        weakness <= weakness + 3'd1;
                end else begin
                    above_count <= above_count + 2'd1;
                end
            end
        end
    end

endmodule
