// ============================================================================
// brelta_model.sv  real-number model of the modulator and its trim
// ============================================================================
`timescale 1ns / 1ps

module brelta_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        u,
    output logic       bs,
    output logic       done,
    output logic [9:0] code
);

    import model_values::*;

    // ------------------------------------------------------------------------
    // run settings
    // ------------------------------------------------------------------------
    logic noise_on;
    int   replay_code;

    task automatic load();
        int seed;
        noise_on    = value("noise") != 0.0;
        seed        = $rtoi(value("seed"));
        replay_code = $rtoi(value("replay_code"));
        if (replay_code >= 2 ** BITS) $fatal(1, "replayed trim code %0d out of range", replay_code);
        int1.load(16 * seed + 1);
        int2.load(16 * seed + 2);
        noise1.load(16 * seed + 3);
        noise2.load(16 * seed + 4);
        dac.load();
        cmp.load();
    endtask

    initial begin
        noise_on    = 1'b0;
        replay_code = -1;
    end

    // ------------------------------------------------------------------------
    // clocks
    // ------------------------------------------------------------------------
    // The comparator fires just after CLK rises, once both integrators have settled their outputs.
    logic clkn, ckc;

    assign clkn = ~clk;
    assign #1 ckc = clk;

    // ------------------------------------------------------------------------
    // blocks
    // ------------------------------------------------------------------------
    logic d, d_comparator, cal, eq, int_rst;
    real  x1, x2, correction, ota1_noise, ota2_noise, selected;

    cal_ctrl controller (
        .clk     (clkn),
        .rst_n   (rst_n),
        .cmp     (d),
        .bs      (bs),
        .cal     (cal),
        .eq      (eq),
        .int_rst (int_rst),
        .done    (done),
        .code    (code)
    );

    cal_dac dac (.code(code), .correction(correction));

    ota_noise #(.NAME("ota1")) noise1 (.clk(clk), .noise_on(noise_on), .noise(ota1_noise));
    ota_noise #(.NAME("ota2")) noise2 (.clk(clk), .noise_on(noise_on), .noise(ota2_noise));

    integrator1 int1 (
        .clk        (clk),
        .cal        (cal),
        .eq         (eq),
        .int_rst    (int_rst),
        .d          (d),
        .noise_on   (noise_on),
        .u          (u),
        .correction (correction),
        .ota_noise  (ota1_noise),
        .x          (x1)
    );

    integrator2 int2 (
        .clk       (clk),
        .cal       (cal),
        .int_rst   (int_rst),
        .d         (d),
        .noise_on  (noise_on),
        .x1        (x1),
        .ota_noise (ota2_noise),
        .x         (x2)
    );

    cmp_mux mux (.cal(cal), .x1(x1), .x2(x2), .selected(selected));

    comparator cmp (.ckc(ckc), .difference(selected), .d(d_comparator));

    // ------------------------------------------------------------------------
    // replayed trim
    // ------------------------------------------------------------------------
    // A replayed code stands in for the comparator through the trim: a trial bit outside that code reads
    // as an overshoot, so the search walks to exactly the code that the transistors reached.
    logic d_replay = 1'b0;

    always @(posedge ckc) d_replay <= |(code & ~replay_code[BITS-1:0]);

    assign d = (cal && replay_code >= 0) ? d_replay : d_comparator;

endmodule
