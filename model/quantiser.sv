// ============================================================================
// quantiser.sv  comparator input mux and StrongARM comparator
// ============================================================================
`timescale 1ns / 1ps

module cmp_mux (
    input  logic cal,
    input  real  x1,
    input  real  x2,
    output real  selected
);

    always @* selected = cal ? x1 : x2;

endmodule


module comparator (
    input  logic ckc,
    input  real  difference,
    output logic d
);

    import model_values::*;

    real offset;

    task automatic load();
        offset = value("comparator_offset");
    endtask

    // The SR latch holds the decision until the next comparator clock.
    initial d = 1'b0;

    always @(posedge ckc) d <= difference - offset > 0.0;

endmodule
