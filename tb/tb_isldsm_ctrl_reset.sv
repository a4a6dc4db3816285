`default_nettype none
`timescale 1ns / 1ps

// every input unknown until the reset is asserted, and the data inputs unknown while it holds;
// from 1 ns after rst_n falls, every output bit must be 0 or 1
module tb_isldsm_ctrl_reset;

    localparam real PERIOD_NS = 390.625;
    localparam int OUTPUT_BITS = 8;

    logic clk;
    logic rst_n;
    logic en;
    logic trim_we;
    logic [4:0] trim_d;
    logic bit_unknown;
    real u;
    logic model_bit;
    logic bit_i;
    logic [4:0] code_o;
    logic int_rst_o;
    logic dout_o;
    logic dvalid_o;

    assign bit_i = bit_unknown ? 1'bx : model_bit;

    isldsm_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .trim_we(trim_we),
        .trim_d(trim_d),
        .bit_i(bit_i),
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

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown;
    int samples;
    assign outputs = {code_o, int_rst_o, dout_o, dvalid_o};

    function automatic string bit_name(input int index);
        case (index)
            0: return "dvalid_o";
            1: return "dout_o";
            2: return "int_rst_o";
            default: return $sformatf("code_o[%0d]", index - 3);
        endcase
    endfunction

    task automatic sample_outputs();
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("unknown at %0.1f ns: %s is %b", $realtime, bit_name(i), outputs[i]);
            end
        end
    endtask

    // sampled just after each edge and just before the next
    task automatic cycles(input int count);
        repeat (count) begin
            u = 0.5 * $sin(2.0 * 3.14159265358979323846 * 53.0 * samples / 65536.0);
            #(PERIOD_NS / 2.0) clk = 1'b1;
            #1 sample_outputs();
            #(PERIOD_NS / 2.0 - 2.0) sample_outputs();
            #1 clk = 1'b0;
            trim_we = 1'b0;
        end
    endtask

    initial begin
        int unknown;
        seen_unknown = '0;
        samples = 0;
        clk = 1'b0;
        rst_n = 1'bx;
        en = 1'bx;
        trim_we = 1'bx;
        trim_d = 5'bx;
        bit_unknown = 1'b1;
        u = 0.0;

        // asserted between edges, before the first one
        #(PERIOD_NS / 4.0) rst_n = 1'b0;
        #1 sample_outputs();
        #(PERIOD_NS / 4.0 - 1.0);
        cycles(4);

        // defined inputs, then the release and the hold with en high
        en = 1'b0;
        trim_we = 1'b0;
        trim_d = 5'd0;
        bit_unknown = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        cycles(4);
        en = 1'b1;
        cycles(60);
        trim_we = 1'b1;
        trim_d = 5'd21;
        cycles(200);

        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown += int'(seen_unknown[i]);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

`default_nettype wire
