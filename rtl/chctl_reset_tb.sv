`timescale 1ns / 1ps

// Reset from an unknown state: every input that may legally be unknown is
// left at x, and each output bit that is not 0 or 1 at a check is counted.
module chctl_reset_tb;

    logic rst_n;
    logic gain_d;
    logic gain_clk;
    logic gain_load;
    logic trig;
    logic hit_clr;

    logic gain_q;
    logic [3:0] g;
    logic hit;

    int unknown = 0;
    int checks = 0;

    chctl dut (
        .rst_n(rst_n), .gain_d(gain_d), .gain_clk(gain_clk), .gain_load(gain_load),
        .gain_q(gain_q), .g(g), .trig(trig), .hit_clr(hit_clr), .hit(hit)
    );

    task automatic check(string step, bit with_gain_q);
        logic [5:0] outputs = {with_gain_q ? gain_q : 1'b0, g, hit};
        checks++;
        for (int index = 0; index < 6; index++) begin
            if ($isunknown(outputs[index])) begin
                unknown++;
                $display("UNKNOWN %s: gain_q = %b, g = %b, hit = %b", step, gain_q, g, hit);
            end
        end
    endtask

    task automatic clock_edge();
        #5 gain_clk = 1'b1;
        #5 gain_clk = 1'b0;
    endtask

    initial begin
        // reset with every other input unknown
        #1 rst_n = 1'b0;
        #2 check("in reset", 1'b1);

        // clocks moving and data unknown while reset is held
        gain_clk = 1'b0;
        trig = 1'b0;
        #2 gain_clk = 1'b1;
        trig = 1'b1;
        #2 check("clock edges in reset", 1'b1);
        gain_clk = 1'b0;
        trig = 1'b0;
        #2 check("clock edges in reset", 1'b1);

        // release with the clocks, load and clear idle, gain_d still unknown
        gain_load = 1'b0;
        hit_clr = 1'b0;
        #5 rst_n = 1'b1;
        #2 check("reset released", 1'b1);

        // trig ahead of any gain_clk edge, so that hit depends on the reset blanking state
        #2 trig = 1'b1;
        #5 check("trig after reset", 1'b1);
        trig = 1'b0;
        #2 check("trig after reset", 1'b1);

        // unknown data shifted in reaches gain_q by design, so gain_q is left out
        repeat (5) clock_edge();
        #2 check("shifting unknown data", 1'b0);

        if (checks != 7) begin
            $display("reset test ran %0d checks of 7", checks);
            unknown++;
        end
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
