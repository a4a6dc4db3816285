`default_nettype none
`timescale 1ns / 1ps

// +mode=sine: a tone of +amp FS at +bin of +points, after +settle cycles; one bit a line to +out
// +mode=dc: +-level FS from reset, 32 cycles of settling, then the mean of 256; the bits to +out
module tb_isldsm_model;

    localparam real PERIOD_NS = 390.625;

    logic clk;
    logic rst;
    logic [4:0] code;
    real u;
    logic bit_out;

    isldsm_model dut (
        .clk(clk),
        .rst(rst),
        .code(code),
        .u(u),
        .bit_out(bit_out)
    );

    int out_file;

    task automatic cycle(input real value);
        u = value;
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    endtask

    task automatic reset();
        rst = 1'b1;
        cycle(0.0);
        cycle(0.0);
        rst = 1'b0;
    endtask

    task automatic write_bit();
        if (out_file != 0) $fdisplay(out_file, "%b", bit_out);
    endtask

    task automatic sine(input int points, input int bin, input real amplitude, input int settle);
        real phase;
        reset();
        for (int n = -settle; n < points; n++) begin
            phase = 2.0 * 3.14159265358979323846 * bin * n / points;
            cycle(amplitude * $sin(phase));
            if (n >= 0) write_bit();
        end
        $display("points = %0d", points);
        $display("bin = %0d", bin);
        $display("amplitude_fs = %0.6f", amplitude);
        $display("settle_cycles = %0d", settle);
    endtask

    task automatic dc(input real level, output real mean);
        int ones;
        reset();
        ones = 0;
        for (int n = 0; n < 32 + 256; n++) begin
            cycle(level);
            write_bit();
            if (n >= 32) ones += int'(bit_out);
        end
        mean = (2.0 * ones - 256.0) / 256.0;
    endtask

    initial begin
        string mode, path;
        int points, bin, settle, code_value;
        real amplitude, level, mean_plus, mean_minus;

        clk = 1'b0;
        rst = 1'b1;
        u = 0.0;
        if (!$value$plusargs("mode=%s", mode)) mode = "sine";
        if (!$value$plusargs("points=%d", points)) points = 65536;
        if (!$value$plusargs("bin=%d", bin)) bin = 53;
        if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.5;
        if (!$value$plusargs("settle=%d", settle)) settle = 256;
        if (!$value$plusargs("level=%f", level)) level = 0.25;
        if (!$value$plusargs("code=%d", code_value)) code_value = 16;
        if (code_value < 0 || code_value > 31) $fatal(1, "tb_isldsm_model: code %0d is not 0..31", code_value);
        code = 5'(code_value);
        out_file = 0;
        if ($value$plusargs("out=%s", path)) begin
            out_file = $fopen(path, "w");
            if (out_file == 0) $fatal(1, "tb_isldsm_model: cannot write %s", path);
        end

        if (mode == "sine") begin
            sine(points, bin, amplitude, settle);
        end else if (mode == "dc") begin
            dc(level, mean_plus);
            dc(-level, mean_minus);
            $display("dc_level_fs = %0.6f", level);
            $display("dc_plus_mean_fs = %0.6f", mean_plus);
            $display("dc_minus_mean_fs = %0.6f", mean_minus);
        end else begin
            $fatal(1, "tb_isldsm_model: mode '%s' is neither sine nor dc", mode);
        end
        if (out_file != 0) $fclose(out_file);
        $finish;
    end

endmodule

`default_nettype wire
