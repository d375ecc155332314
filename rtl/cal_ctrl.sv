// ============================================================================
// cal_ctrl.sv  offset trim sequencer and bitstream register
// ============================================================================
module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       bs,
    output logic       cal,
    output logic       eq,
    output logic       int_rst,
    output logic       done,
    output logic [9:0] code
);

    localparam logic [2:0] SETTLE_LAST   = 3'd7;
    localparam logic [2:0] DECISION_LAST = 3'd5;
    localparam logic [2:0] RELEASE_LAST  = 3'd1;

    typedef enum logic [1:0] {
        SETTLE  = 2'd0,
        DECIDE  = 2'd1,
        RELEASE = 2'd2,
        CONVERT = 2'd3
    } state_t;

    // ------------------------------------------------------------------------
    // reset synchroniser
    // ------------------------------------------------------------------------
    // RST_N is asserted at once and released on the second clock, so that the
    // sequence below always starts from a clean edge.
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    state_t     state;
    logic [2:0] count;
    logic [3:0] bit_index;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= SETTLE;
            count     <= 3'd0;
            bit_index <= 4'd9;
            code      <= 10'd0;
            cal       <= 1'b1;
            eq        <= 1'b1;
            int_rst   <= 1'b1;
            done      <= 1'b0;
        end else begin
            unique case (state)
                SETTLE: begin
                    count <= count + 3'd1;
                    // The first integrator's summing nodes float from here to the release, so that OTA1
                    // drives no Ci1 while the comparator reads it.
                    if (count == SETTLE_LAST) begin
                        state   <= DECIDE;
                        count   <= 3'd0;
                        code[9] <= 1'b1;
                        int_rst <= 1'b0;
                    end
                end

                DECIDE: begin
                    count <= count + 3'd1;
                    eq    <= 1'b0;
                    if (count == DECISION_LAST) begin
                        // a high comparator output means the trial step overshot
                        if (cmp) code[bit_index] <= 1'b0;
                        count <= 3'd0;
                        if (bit_index == 4'd0) begin
                            state   <= RELEASE;
                            cal     <= 1'b0;
                            int_rst <= 1'b1;
                        end else begin
                            bit_index           <= bit_index - 4'd1;
                            code[bit_index - 1] <= 1'b1;
                            eq                  <= 1'b1;
                        end
                    end
                end

                RELEASE: begin
                    count <= count + 3'd1;
                    if (count == RELEASE_LAST) begin
                        state   <= CONVERT;
                        int_rst <= 1'b0;
                        done    <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // bitstream register
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) bs <= 1'b0;
        else        bs <= done & cmp;
    end

endmodule
