// ----------------------------------------------------------------------------
// ctrl_cosim.sv    davgate_ctrl with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim hands the first bridge of a vector to the leftmost bit, so both
// vectors count upwards from the left in the order of the subcircuit's ports.
module davgate_ctrl_cosim (
    input  logic [0:11] inputs,
    output logic [0:17] outputs
);

    logic [2:0] pump_enable;
    logic       bleed_enable;
    logic       search;
    logic       sar_done;
    logic [5:0] sar_code;
    logic [5:0] trim_code;

    davgate_ctrl ctrl (
        .CLK       (inputs[0]),
        .EN        (inputs[1]),
        .TEST      (inputs[2]),
        .DEC       (inputs[3]),
        .OVP       (inputs[4]),
        .SAR_GO    (inputs[5]),
        .TRIM      ({inputs[11], inputs[10], inputs[9], inputs[8], inputs[7], inputs[6]}),
        .PUMP_EN   (pump_enable),
        .BLEED_EN  (bleed_enable),
        .SEARCH    (search),
        .SAR_DONE  (sar_done),
        .SAR_CODE  (sar_code),
        .TRIM_CODE (trim_code)
    );

    // ports in subcircuit order
    assign outputs[0:2]   = {pump_enable[0], pump_enable[1], pump_enable[2]};
    assign outputs[3]     = bleed_enable;
    assign outputs[4]     = search;
    assign outputs[5]     = sar_done;
    assign outputs[6:11]  = {sar_code[0], sar_code[1], sar_code[2], sar_code[3], sar_code[4], sar_code[5]};
    assign outputs[12:17] = {trim_code[0], trim_code[1], trim_code[2], trim_code[3], trim_code[4], trim_code[5]};

endmodule
