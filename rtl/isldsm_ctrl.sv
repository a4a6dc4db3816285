`default_nettype none

// rst_n is asserted asynchronously and must be released synchronously to clk (the SoC's reset
// synchroniser); en, trim_we and trim_d come from the same clock domain.
module isldsm_ctrl #(
    // the start-up row allows the bias 20 us to settle: 20 us at 2.56 MHz is 51.2 cycles, so 52
    parameter int SETTLE_CYCLES = 52,
    parameter logic [4:0] TRIM_RESET = 5'd16
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       en,
    input  wire logic       trim_we,
    input  wire logic [4:0] trim_d,
    input  wire logic       bit_i,
    output logic      [4:0] code_o,
    output logic            int_rst_o,
    output logic            dout_o,
    output logic            dvalid_o
);

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

    logic [4:0] code;
    logic [COUNT_BITS-1:0] settle_count;
    logic int_rst;
    logic stepped;
    logic dout;
    logic dvalid;

    // trim register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= TRIM_RESET;
        else if (trim_we) code <= trim_d;
    end

    // integrator reset: held while en is low, then SETTLE_CYCLES more cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            int_rst <= 1'b1;
        end else if (!en) begin
            settle_count <= '0;
            int_rst <= 1'b1;
        end else if (int_rst) begin
            if (settle_count == COUNT_BITS'(SETTLE_CYCLES - 1)) int_rst <= 1'b0;
            else settle_count <= settle_count + 1'b1;
        end
    end

    // bitstream: the modulator's first step after the release is decided a cycle later, and
    // dout_o holds it the cycle after that. dvalid_o falls at the edge where int_rst_o rises, so
    // the bit decided at that edge is dropped.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stepped <= 1'b0;
            dout <= 1'b0;
            dvalid <= 1'b0;
        end else begin
            stepped <= !int_rst;
            dout <= bit_i;
            dvalid <= en && stepped && !int_rst;
        end
    end

    assign code_o = code;
    assign int_rst_o = int_rst;
    assign dout_o = dout;
    assign dvalid_o = dvalid;

endmodule

`default_nettype wire
