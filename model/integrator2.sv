// ============================================================================
// integrator2.sv  second integrator and OTA2
// ============================================================================
`timescale 1ns / 1ps

module integrator2 (
    input  logic clk,
    input  logic cal,
    input  logic int_rst,
    input  logic d,
    input  logic noise_on,
    input  real  x1,
    input  real  ota_noise,
    output real  x
);

    import model_values::*;

    // ------------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------------
    real vref, a2, c2, swing, injection, ktc_sigma;
    real inverse [1:ORDER];
    int  seed;

    task automatic load(input int stream);
        vref      = value("vref");
        a2        = value("a2");
        c2        = value("c2");
        swing     = value("swing2");
        injection = value("injection2");
        ktc_sigma = value("ktc2_sigma");
        for (int k = 1; k <= ORDER; k++) inverse[k] = value($sformatf("inverse2_%0d", k));
        seed = stream;
        if (vref <= 0.0 || swing <= 0.0 || inverse[1] <= 0.0) $fatal(1, "integrator2 parameters out of range");
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    function automatic real input_needed(input real output_now);
        real sum = 0.0;
        for (int k = ORDER; k >= 1; k--) sum = (sum + inverse[k]) * output_now;
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // conversion: charge balance on the summing node in phase 2
    // ------------------------------------------------------------------------
    // Cs2a and Cs2b together are a2 + c2 times Ci2, which sets the OTA's noise gain. The reset is held
    // through the trim.
    real noise_before = 0.0;
    real sampled, right, next;

    initial x = 0.0;

    always @(negedge clk) begin
        if (int_rst || cal) begin
            x            <= 0.0;
            noise_before = ota_noise;
        end else begin
            sampled = noise_on ? ktc_sigma * gauss() : 0.0;
            right   = x + input_needed(x) + a2 * x1 - c2 * (d ? 1.0 : -1.0) * vref + injection + sampled
                      + (1.0 + a2 + c2) * ota_noise - noise_before;
            next    = right;
            repeat (4) next = right - (1.0 + a2 + c2) * input_needed(next);
            x            <= clip(next, swing);
            noise_before = ota_noise;
        end
    end

endmodule
