// ============================================================================
// integrator1.sv  first integrator, OTA1 and its open-loop trim
// ============================================================================
`timescale 1ns / 1ps

module integrator1 (
    input  logic clk,
    input  logic cal,
    input  logic eq,
    input  logic int_rst,
    input  logic d,
    input  logic noise_on,
    input  real  u,
    input  real  correction,
    input  real  ota_noise,
    output real  x
);

    import model_values::*;

    // ------------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------------
    // Voltages are differential. inverse[k] x^k sums to the OTA input that holds the output at x.
    real vref, b1, c1, swing, ota_offset, injection, cal_gain, cal_tau, ktc_sigma;
    real inverse [1:ORDER];
    int  seed;

    task automatic load(input int stream);
        vref       = value("vref");
        b1         = value("b1");
        c1         = value("c1");
        swing      = value("swing1");
        ota_offset = value("ota_offset");
        injection  = value("injection1");
        cal_gain   = value("cal_gain");
        cal_tau    = value("cal_tau");
        ktc_sigma  = value("ktc1_sigma");
        for (int k = 1; k <= ORDER; k++) inverse[k] = value($sformatf("inverse1_%0d", k));
        seed = stream;
        if (vref <= 0.0 || swing <= 0.0 || cal_tau <= 0.0 || inverse[1] <= 0.0)
            $fatal(1, "integrator1 parameters out of range");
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
    // trim: OTA1 open loop, released from the equaliser
    // ------------------------------------------------------------------------
    // settle counts rising edges of CLK since the equaliser opened. The comparator reads x at each of them,
    // settle - 0.5 clocks after the release.
    int settle = 0;

    always @(posedge clk) begin
        if (cal) begin
            settle = eq ? 0 : settle + 1;
            x <= eq ? 0.0 : clip(cal_gain * (ota_offset + correction + ota_noise)
                                 * (1.0 - $exp(-(settle - 0.5) * PERIOD / cal_tau)), swing);
        end
    end

    // ------------------------------------------------------------------------
    // conversion: charge balance on the summing node in phase 2
    // ------------------------------------------------------------------------
    // x(n+1) + (1 + b1) g(x(n+1)) = x(n) + g(x(n)) + b1 (u + offset + noise) - c1 v VREF + n(n+1) - n(n)
    real noise_before = 0.0;
    real sampled, right, next;

    initial x = 0.0;

    always @(negedge clk) begin
        if (int_rst && !cal) begin
            x            <= 0.0;
            noise_before = ota_noise;
        end else if (!cal) begin
            sampled = noise_on ? ktc_sigma * gauss() : 0.0;
            right   = x + input_needed(x) - c1 * (d ? 1.0 : -1.0) * vref + ota_noise - noise_before
                      + b1 * (u + ota_offset + correction + injection + ota_noise + sampled);
            next    = right;
            repeat (4) next = right - (1.0 + b1) * input_needed(next);
            x            <= clip(next, swing);
            noise_before = ota_noise;
        end
    end

endmodule
