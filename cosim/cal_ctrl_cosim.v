// ============================================================================
// cal_ctrl_cosim.v  one-vector wrapper of the controller's gate netlist
// ============================================================================
`timescale 1ns / 1ps
module cal_ctrl_cosim (
    input  wire [2:0]  inputs,
    output wire [14:0] outputs
);

    // d_cosim lists a vector from its most significant bit, so the bench's port lists read
    // [clk rst_n cmp] and [bs cal eq int_rst done code9 ... code0].
    cal_ctrl controller (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[0]),
        .bs      (outputs[14]),
        .cal     (outputs[13]),
        .eq      (outputs[12]),
        .int_rst (outputs[11]),
        .done    (outputs[10]),
        .code    (outputs[9:0])
    );

endmodule
