`timescale 1ns / 1ps

// Channel control: a 4-bit serial gain register, an update latch for the gain
// code and the hit latch. On each rising gain_clk edge the register shifts
// gain_d in (g3 first, gain_q from the last stage for the next channel), or
// with gain_load high it holds while its code is copied onto g. Each load
// blanks the hit latch for BLANK_CYCLES gain_clk periods, so gain_clk must keep
// running for the blanking to end. Outside blanking a rising edge of trig sets
// hit, hit_clr clears it, and rst_n clears everything asynchronously.
module chctl #(
    parameter int BLANK_CYCLES = 8
) (
    input  logic       rst_n,
    input  logic       gain_d,
    input  logic       gain_clk,
    input  logic       gain_load,
    output logic       gain_q,
    output logic [3:0] g,
    input  logic       trig,
    input  logic       hit_clr,
    output logic       hit
);

    localparam int COUNT_BITS = BLANK_CYCLES > 2 ? $clog2(BLANK_CYCLES) : 1;

    logic [3:0] shift;
    logic [COUNT_BITS-1:0] count;
    logic blank;
    logic hit_reset_n;

    // shift register and update latch
    always_ff @(posedge gain_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            g <= '0;
        end else if (gain_load) begin
            g <= shift;
        end else begin
            shift <= {shift[2:0], gain_d};
        end
    end

    assign gain_q = shift[3];

    // blanking after a load
    // blank is a register of its own, not a decode of count, so that it rises
    // on the same gain_clk edge as g and crosses to trig free of glitches.
    always_ff @(posedge gain_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            blank <= 1'b0;
        end else if (gain_load) begin
            count <= COUNT_BITS'(BLANK_CYCLES - 1);
            blank <= 1'b1;
        end else if (count != '0) begin
            count <= count - 1'b1;
        end else begin
            blank <= 1'b0;
        end
    end

    // hit latch
    // A trig edge that meets the end of blanking within the register's aperture
    // may or may not set hit, because trig is asynchronous to gain_clk. Either
    // outcome settles long before hit is read.
    assign hit_reset_n = rst_n & ~hit_clr;

    always_ff @(posedge trig or negedge hit_reset_n) begin
        if (!hit_reset_n) begin
            hit <= 1'b0;
        end else begin
            hit <= hit | ~blank;
        end
    end

endmodule
