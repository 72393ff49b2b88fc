// ----------------------------------------------------------------------------
// davgate_ctrl.sv    digital top: loop control, trim search, code select
// ----------------------------------------------------------------------------

module davgate_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       TEST,
    input  logic       DEC,
    input  logic       OVP,
    input  logic       SAR_GO,
    input  logic [5:0] TRIM,
    output logic [2:0] PUMP_EN,
    output logic       BLEED_EN,
    output logic       SEARCH,
    output logic       SAR_DONE,
    output logic [5:0] SAR_CODE,
    output logic [5:0] TRIM_CODE
);

    logic select;

    loop_ctrl loop (
        .CLK      (CLK),
        .EN       (EN),
        .TEST     (TEST),
        .DEC      (DEC),
        .OVP      (OVP),
        .PUMP_EN  (PUMP_EN),
        .BLEED_EN (BLEED_EN)
    );

    trim_sar sar (
        .CLK      (CLK),
        .EN       (EN),
        .TEST     (TEST),
        .SAR_GO   (SAR_GO),
        .DEC      (DEC),
        .SEARCH   (SEARCH),
        .SELECT   (select),
        .SAR_DONE (SAR_DONE),
        .SAR_CODE (SAR_CODE)
    );

    // The search's code while SAR_GO is high, the fused pins otherwise
    assign TRIM_CODE = select ? SAR_CODE : TRIM;

endmodule
