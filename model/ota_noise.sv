// ============================================================================
// ota_noise.sv  OTA input noise from a seeded pole bank
// ============================================================================
`timescale 1ns / 1ps

module ota_noise #(
    parameter string NAME = "ota1"
) (
    input  logic clk,
    input  logic noise_on,
    output real  noise
);

    import model_values::*;

    // ------------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------------
    // A white part and first-order poles whose sum follows the OTA's .noise spectrum, one sample a clock.
    real white_sigma;
    real pole  [POLES];
    real sigma [POLES];
    real state [POLES];
    int  seed;

    task automatic load(input int stream);
        white_sigma = value({NAME, "_white"});
        for (int k = 0; k < POLES; k++) begin
            pole[k]  = value($sformatf("%s_pole%0d", NAME, k));
            sigma[k] = value($sformatf("%s_sigma%0d", NAME, k));
            if (pole[k] < 0.0 || pole[k] >= 1.0) $fatal(1, "%s pole %0d out of range", NAME, k);
        end
        seed = stream;
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // ------------------------------------------------------------------------
    // one sample a clock
    // ------------------------------------------------------------------------
    real sum;

    initial begin
        noise = 0.0;
        for (int k = 0; k < POLES; k++) state[k] = 0.0;
    end

    always @(posedge clk) begin
        if (noise_on) begin
            sum = white_sigma * gauss();
            for (int k = 0; k < POLES; k++) begin
                state[k] = pole[k] * state[k] + sigma[k] * gauss();
                sum += state[k];
            end
            noise <= sum;
        end else begin
            noise <= 0.0;
        end
    end

endmodule
