// ============================================================================
// model_tb.sv  conversion run of the modulator model
// ============================================================================
`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_PERIOD = 1953.125;
    localparam real PI          = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bs, done;
    logic [9:0] code;
    real        u = 0.0;

    brelta_model dut (.clk(clk), .rst_n(rst_n), .u(u), .bs(bs), .done(done), .code(code));

    // ------------------------------------------------------------------------
    // stimulus settings
    // ------------------------------------------------------------------------
    // The input is level + amplitude sin(2 pi cycles n / clocks) in units of VREF, or one value a
    // conversion clock read from a stimulus file.
    string record, stimulus;
    int    clocks, reset_clocks, file, inputs, conversion, trim_clocks;
    real   level, amplitude, cycles, read_value;
    real   given [];
    real   x1_peak, x2_peak;

    function automatic real setting(input string name);
        real found;
        if (!$value$plusargs({name, "=%f"}, found)) $fatal(1, "setting %s is missing", name);
        return found;
    endfunction

    initial begin
        dut.load();
        if (!$value$plusargs("record=%s", record)) $fatal(1, "setting record is missing");
        clocks       = $rtoi(setting("clocks"));
        reset_clocks = $rtoi(setting("reset_clocks"));
        level        = setting("level");
        amplitude    = setting("amplitude");
        cycles       = setting("cycles");

        if ($value$plusargs("stimulus=%s", stimulus)) begin
            given  = new[clocks];
            inputs = $fopen(stimulus, "r");
            if (inputs == 0) $fatal(1, "cannot read %s", stimulus);
            for (int n = 0; n < clocks; n++) begin
                if ($fscanf(inputs, "%f", read_value) != 1) $fatal(1, "%s holds fewer than %0d inputs", stimulus, clocks);
                given[n] = read_value;
            end
            $fclose(inputs);
        end

        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "cannot write %s", record);
    end

    function automatic real input_at(input int n);
        if (given.size() > 0) return given[n];
        return level + amplitude * $sin(2.0 * PI * cycles * n / clocks);
    endfunction

    // ------------------------------------------------------------------------
    // clock and reset
    // ------------------------------------------------------------------------
    // RST_N is released 0.1 us after a rising edge of CLK.
    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #1;
        repeat (reset_clocks) @(posedge clk);
        #100 rst_n = 1'b1;
    end

    // controller clocks from the release to CAL_DONE
    always @(negedge clk) if (rst_n && !done) trim_clocks++;

    // ------------------------------------------------------------------------
    // conversion
    // ------------------------------------------------------------------------
    // Conversion clock 1 is the first rising edge of CLK after CAL_DONE, where BS is read.
    initial begin
        conversion  = 0;
        trim_clocks = 0;
        x1_peak     = 0.0;
        x2_peak     = 0.0;
    end

    always @(posedge clk) begin
        if (done) begin
            conversion++;
            $fwrite(file, "%0d %0d\n", conversion, bs);
            u = dut.int1.vref * input_at(conversion - 1);
            if ((dut.x1 > 0 ? dut.x1 : -dut.x1) > x1_peak) x1_peak = dut.x1 > 0 ? dut.x1 : -dut.x1;
            if ((dut.x2 > 0 ? dut.x2 : -dut.x2) > x2_peak) x2_peak = dut.x2 > 0 ? dut.x2 : -dut.x2;
            if (conversion == clocks) begin
                $fclose(file);
                $display("trim_clocks = %0d", trim_clocks);
                $display("final_code = %0d", code);
                $display("residual_uv = %.6g", 1.0e6 * (dut.int1.ota_offset + dut.correction));
                $display("x1_peak_vref = %.6g", x1_peak / dut.int1.vref);
                $display("x2_peak_vref = %.6g", x2_peak / dut.int1.vref);
                $finish;
            end
        end
    end

endmodule
