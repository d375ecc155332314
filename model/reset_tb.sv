// ============================================================================
// reset_tb.sv  unknown controller outputs after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 1953.125;
    localparam int  OUTPUTS     = 15;
    localparam int  RUN_CLOCKS  = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp = 1'bx;
    logic       bs, cal, eq, int_rst, done;
    logic [9:0] code;

    cal_ctrl controller (.clk(clk), .rst_n(rst_n), .cmp(cmp), .bs(bs), .cal(cal), .eq(eq), .int_rst(int_rst),
                         .done(done), .code(code));

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // outputs seen unknown at any check
    // ------------------------------------------------------------------------
    logic [OUTPUTS-1:0] unknown = '0;
    int                 checks = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        outputs = {bs, cal, eq, int_rst, done, code};
        for (int i = 0; i < OUTPUTS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        checks++;
    endtask

    // ------------------------------------------------------------------------
    // power-up, reset, trim and conversion
    // ------------------------------------------------------------------------
    // Every input but the clock starts unknown. The comparator stays unknown through the reset, as it
    // may at power-up, and follows a fixed pattern from the release on.
    int pattern = 32'h2545F491;

    initial begin
        #5 rst_n = 1'b0;
        #20 sample();
        repeat (4) begin
            @(posedge clk);
            #20 sample();
            @(negedge clk);
            #20 sample();
        end
        #100 rst_n = 1'b1;
        repeat (RUN_CLOCKS) begin
            @(posedge clk);
            pattern = pattern ^ (pattern << 13);
            pattern = pattern ^ (pattern >> 17);
            pattern = pattern ^ (pattern << 5);
            cmp = pattern[0];
            #20 sample();
            @(negedge clk);
            #20 sample();
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
