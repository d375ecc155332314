// ============================================================================
// cal_dac.sv  trim DAC referred to OTA1's input
// ============================================================================
`timescale 1ns / 1ps

module cal_dac (
    input  logic [9:0] code,
    output real        correction
);

    import model_values::*;

    // Each branch steers its current to one side, so a bit moves the offset by its whole weight.
    real weight [BITS];

    task automatic load();
        for (int i = 0; i < BITS; i++) begin
            weight[i] = value($sformatf("dac_weight%0d", i));
            if (weight[i] < 0.0) $fatal(1, "DAC weight %0d is negative", i);
        end
    endtask

    always @* begin
        correction = 0.0;
        for (int i = 0; i < BITS; i++) correction += weight[i] * (code[i] ? 0.5 : -0.5);
    end

endmodule
