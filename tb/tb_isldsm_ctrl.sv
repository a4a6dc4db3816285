`default_nettype none
`timescale 1ns / 1ps

// isldsm_ctrl around the ideal model: the model's reset is int_rst_o and its code code_o, and its
// bit goes back into bit_i. Expected outputs come from the bench's own reference below.
module tb_isldsm_ctrl;

    localparam real PERIOD_NS = 390.625;
    localparam real STARTUP_LIMIT_US = 20.0;
    localparam logic [4:0] CODE_AT_RESET = 5'd16;
    localparam int TONE_POINTS = 65536;
    localparam int TONE_BIN = 53;
    localparam real TONE_FS = 0.5;
    localparam int REPORTED = 20;

    logic clk;
    logic rst_n;
    logic en;
    logic trim_we;
    logic [4:0] trim_d;
    real u;
    logic model_bit;
    logic [4:0] code_o;
    logic int_rst_o;
    logic dout_o;
    logic dvalid_o;

    isldsm_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .trim_we(trim_we),
        .trim_d(trim_d),
        .bit_i(model_bit),
        .code_o(code_o),
        .int_rst_o(int_rst_o),
        .dout_o(dout_o),
        .dvalid_o(dvalid_o)
    );

    isldsm_model model (
        .clk(clk),
        .rst(int_rst_o),
        .code(code_o),
        .u(u),
        .bit_out(model_bit)
    );

    // reference
    int hold_cycles;
    logic [4:0] expect_code;
    int enabled_run;
    logic expect_int_rst;
    logic expect_dout;
    logic expect_dvalid;
    logic stepped;
    real x1, x2;
    logic loop_bit;

    int failures;
    int checks;
    int valid_bits;
    int sample;
    logic last_bit;
    logic last_bit_known;

    function automatic real tone(input int n);
        return TONE_FS * $sin(2.0 * 3.14159265358979323846 * TONE_BIN * n / TONE_POINTS);
    endfunction

    task automatic reference_reset();
        expect_code = CODE_AT_RESET;
        enabled_run = 0;
        expect_int_rst = 1'b1;
        expect_dout = 1'b0;
        expect_dvalid = 1'b0;
        stepped = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
        loop_bit = 1'b0;
        last_bit_known = 1'b0;
    endtask

    // one rising edge, from the inputs and the state before it; the loop's equations with the
    // model's own order of operations
    task automatic reference_edge();
        logic steps;
        real v, dx1, dx2;
        steps = !expect_int_rst;
        expect_dvalid = en && stepped && steps;
        expect_dout = loop_bit;
        if (steps) begin
            v = (x2 >= 0.0) ? 1.0 : -1.0;
            dx1 = 0.4 * (u - v);
            dx2 = 0.8 * x1 - 0.64 * v;
            x1 = x1 + dx1;
            x2 = x2 + dx2;
            loop_bit = v > 0.0;
        end else begin
            x1 = 0.0;
            x2 = 0.0;
            loop_bit = 1'b0;
        end
        stepped = steps;
        enabled_run = en ? enabled_run + 1 : 0;
        expect_int_rst = enabled_run < hold_cycles;
        if (trim_we) expect_code = trim_d;
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED) $display("mismatch at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check();
        checks++;
        if (code_o !== expect_code) fail($sformatf("code_o is %b, expected %b", code_o, expect_code));
        if (int_rst_o !== expect_int_rst) fail($sformatf("int_rst_o is %b, expected %b", int_rst_o, expect_int_rst));
        if (dvalid_o !== expect_dvalid) fail($sformatf("dvalid_o is %b, expected %b", dvalid_o, expect_dvalid));
        if (dout_o !== expect_dout) fail($sformatf("dout_o is %b, the loop's bit %b", dout_o, expect_dout));
        if (last_bit_known && dout_o !== last_bit) fail($sformatf("dout_o is %b, bit_i a cycle earlier %b", dout_o, last_bit));
        if (dvalid_o === 1'b1 && int_rst_o !== 1'b0) fail("dvalid_o high while int_rst_o holds");
        if (dvalid_o === 1'b1) valid_bits++;
        last_bit = model_bit;
        last_bit_known = rst_n;
    endtask

    // inputs change while clk is low; outputs are checked before the next rising edge
    task automatic cycles(input int count);
        repeat (count) begin
            u = tone(sample);
            sample++;
            #(PERIOD_NS / 2.0) clk = 1'b1;
            if (rst_n) reference_edge();
            #(PERIOD_NS / 2.0) clk = 1'b0;
            trim_we = 1'b0;
            check();
        end
    endtask

    task automatic write_code(input logic [4:0] value);
        trim_we = 1'b1;
        trim_d = value;
        cycles(1);
    endtask

    // asserted between edges: every output must take its reset value at once
    task automatic reset_now();
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        reference_reset();
        #1;
        if (code_o !== CODE_AT_RESET || int_rst_o !== 1'b1 || dout_o !== 1'b0 || dvalid_o !== 1'b0)
            fail($sformatf("outputs %b %b %b %b at reset", code_o, int_rst_o, dout_o, dvalid_o));
        #(PERIOD_NS / 4.0 - 1.0);
    endtask

    // the hold, from the last edge that samples rst_n or en low to the release
    real low_edge_ns;
    real hold_us;
    int holds;
    always @(posedge clk) if (!rst_n || !en) low_edge_ns = $realtime;
    always @(negedge int_rst_o) begin
        if (rst_n === 1'b1) begin
            hold_us = ($realtime - low_edge_ns) * 1.0e-3;
            holds++;
            if (hold_us < STARTUP_LIMIT_US) fail($sformatf("hold of %0.3f us, shorter than the start-up row's limit", hold_us));
        end
    end

    initial begin
        hold_cycles = int'($ceil(STARTUP_LIMIT_US * 1.0e3 / PERIOD_NS));
        failures = 0;
        checks = 0;
        valid_bits = 0;
        sample = 0;
        holds = 0;
        hold_us = 0.0;
        low_edge_ns = 0.0;
        x1 = 0.0;
        x2 = 0.0;
        loop_bit = 1'b0;
        clk = 1'b0;
        rst_n = 1'b1;
        en = 1'b0;
        trim_we = 1'b0;
        trim_d = 5'd0;
        u = 0.0;

        // power-up reset; a write while in reset is ignored
        reset_now();
        repeat (4) write_code(5'd7);

        // released with en low: the integrators stay in reset, the tester trims
        rst_n = 1'b1;
        cycles(10);
        write_code(5'd5);
        cycles(3);

        // enable: the hold, with a write inside it
        en = 1'b1;
        cycles(20);
        write_code(5'd27);
        cycles(40);

        // the bitstream, with trim writes on consecutive cycles
        cycles(1500);
        trim_we = 1'b1;
        trim_d = 5'd3;
        cycles(1);
        write_code(5'd30);
        cycles(1500);

        // en low for three cycles, then a one-cycle drop inside the next hold
        en = 1'b0;
        cycles(3);
        en = 1'b1;
        cycles(30);
        en = 1'b0;
        cycles(1);
        en = 1'b1;
        cycles(600);

        // every code through the register
        for (int c = 0; c < 32; c++) begin
            write_code(5'(c));
            cycles(1);
        end
        cycles(100);

        // reset in the middle of the bitstream, released with en high
        reset_now();
        cycles(2);
        rst_n = 1'b1;
        cycles(600);

        // releases: after the first enable, after en's drops, after the reset
        if (holds != 3) fail($sformatf("%0d releases of int_rst_o, expected 3", holds));
        $display("hold_cycles = %0d", hold_cycles);
        $display("hold_us = %0.3f", hold_us);
        $display("checks = %0d", checks);
        $display("valid_bits = %0d", valid_bits);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
