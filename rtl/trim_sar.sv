// ----------------------------------------------------------------------------
// trim_sar.sv    offset-trim successive-approximation search
// ----------------------------------------------------------------------------

module trim_sar #(
    parameter int SETTLE_CYCLES = 3
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       TEST,
    input  logic       SAR_GO,
    input  logic       DEC,
    output logic       SEARCH,
    output logic       SELECT,
    output logic       SAR_DONE,
    output logic [5:0] SAR_CODE
);

    logic       go_meta;
    logic       go;
    logic       go_last;
    logic [2:0] step;
    logic [2:0] position;
    logic [1:0] settle;
    logic       start;

    // SAR_GO comes from the tester, so it is synchronised before use
    assign start  = go & ~go_last & TEST;
    assign SELECT = go;

    // The code is held in two's complement, so every register resets to zero.
    // A trial bit of the offset-binary search is a 1, except the sign bit,
    // whose trial is a 0.
    assign position = 3'd5 - step;

    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            go_meta  <= 1'b0;
            go       <= 1'b0;
            go_last  <= 1'b0;
            SAR_CODE <= '0;
            step     <= '0;
            settle   <= '0;
            SEARCH   <= 1'b0;
            SAR_DONE <= 1'b0;
        end else begin
            go_meta <= SAR_GO;
            go      <= go_meta;
            go_last <= go;

            if (start) begin
                SAR_CODE <= '0;
                step     <= '0;
                settle   <= '0;
                SEARCH   <= 1'b1;
                SAR_DONE <= 1'b0;
            end else if (SEARCH && !(go && TEST)) begin
                // An aborted search leaves no code behind
                SAR_CODE <= '0;
                SEARCH   <= 1'b0;
            end else if (SEARCH) begin
                // Each trial is held SETTLE_CYCLES falling edges, so the
                // decision read is the one taken 50 ns after the code
                // changed. Two edges (30 ns) left the extracted core one
                // code low on some samples at ss_cold.
                if (settle != 2'(SETTLE_CYCLES - 1)) begin
                    settle <= settle + 2'd1;
                end else begin
                    settle <= '0;
                    if (!DEC)
                        SAR_CODE[position] <= (position == 3'd5);
                    if (position == 3'd0) begin
                        SEARCH   <= 1'b0;
                        SAR_DONE <= 1'b1;
                    end else begin
                        SAR_CODE[position - 3'd1] <= 1'b1;
                        step                      <= step + 3'd1;
                    end
                end
            end else if (!go) begin
                SAR_DONE <= 1'b0;
            end
        end
    end

endmodule
