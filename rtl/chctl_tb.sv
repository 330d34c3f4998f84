`timescale 1ns / 1ps

// Two chctl instances chained through gain_q, checked after every event
// against a model that keeps the serial stream as a list of bits.
module chctl_tb;

    localparam int BLANK_CYCLES = 8;

    logic rst_n;
    logic gain_d = 1'b0;
    logic gain_clk = 1'b0;
    logic gain_load = 1'b0;
    logic hit_clr = 1'b0;
    logic [1:0] trig = 2'b00;

    logic [1:0] gain_q;
    logic [3:0] g [2];
    logic [1:0] hit;

    chctl #(.BLANK_CYCLES(BLANK_CYCLES)) first (
        .rst_n(rst_n), .gain_d(gain_d), .gain_clk(gain_clk), .gain_load(gain_load),
        .gain_q(gain_q[0]), .g(g[0]), .trig(trig[0]), .hit_clr(hit_clr), .hit(hit[0])
    );

    chctl #(.BLANK_CYCLES(BLANK_CYCLES)) second (
        .rst_n(rst_n), .gain_d(gain_q[0]), .gain_clk(gain_clk), .gain_load(gain_load),
        .gain_q(gain_q[1]), .g(g[1]), .trig(trig[1]), .hit_clr(hit_clr), .hit(hit[1])
    );

    // reference model
    // stream holds every bit shifted in since reset, oldest first. Channel 0
    // holds the last four, channel 1 the four before them.
    bit stream[$];
    bit [3:0] code_model [2];
    bit hit_model [2];
    int edges;
    int load_edge;
    bit loaded;
    int failures = 0;
    int second_code;

    function automatic bit streamed(int age);
        // the bit shifted in `age` shifts before the newest one (0 = newest)
        return (stream.size() > age) ? stream[stream.size() - 1 - age] : 1'b0;
    endfunction

    function automatic bit [3:0] held(int channel);
        // g3 entered first, so it is the oldest of the channel's four bits
        int base = 4 * channel;
        return {streamed(base + 3), streamed(base + 2), streamed(base + 1), streamed(base)};
    endfunction

    function automatic bit blanked();
        return loaded && (edges - load_edge) < BLANK_CYCLES;
    endfunction

    function automatic void model_reset();
        stream.delete();
        code_model = '{4'd0, 4'd0};
        hit_model = '{1'b0, 1'b0};
        loaded = 1'b0;
    endfunction

    task automatic check(string step);
        for (int channel = 0; channel < 2; channel++) begin
            if (g[channel] !== code_model[channel]) begin
                failures++;
                $display("FAIL %s: channel %0d g = %b, expected %b", step, channel, g[channel], code_model[channel]);
            end
            if (gain_q[channel] !== streamed(4 * channel + 3)) begin
                failures++;
                $display("FAIL %s: channel %0d gain_q = %b, expected %b", step, channel, gain_q[channel],
                         streamed(4 * channel + 3));
            end
            if (hit[channel] !== hit_model[channel]) begin
                failures++;
                $display("FAIL %s: channel %0d hit = %b, expected %b", step, channel, hit[channel], hit_model[channel]);
            end
        end
    endtask

    task automatic expect_code(int channel, int code, string step);
        if (g[channel] !== 4'(code)) begin
            failures++;
            $display("FAIL %s: channel %0d g = %b, expected code %0d", step, channel, g[channel], code);
        end
    endtask

    task automatic expect_hit(int channel, bit value, string step);
        if (hit[channel] !== value) begin
            failures++;
            $display("FAIL %s: channel %0d hit = %b, expected %b", step, channel, hit[channel], value);
        end
    endtask

    // stimulus
    // Inputs change 10 ns ahead of the rising edge, and outputs are checked
    // 5 ns after it.
    task automatic cycle(bit data, bit load, string step);
        gain_d = data;
        gain_load = load;
        #10 gain_clk = 1'b1;
        edges++;
        if (load) begin
            code_model = '{held(0), held(1)};
            load_edge = edges;
            loaded = 1'b1;
        end else begin
            stream.push_back(data);
        end
        #5 check(step);
        #5 gain_clk = 1'b0;
        gain_load = 1'b0;
    endtask

    task automatic shift_code(int code, string step);
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            cycle(code[bit_index], 1'b0, step);
        end
    endtask

    task automatic idle(int count, string step);
        repeat (count) cycle(1'b0, 1'b0, step);
    endtask

    task automatic pulse_trig(int channel, string step);
        #3 trig[channel] = 1'b1;
        if (!blanked() && !hit_clr) hit_model[channel] = 1'b1;
        #2 check(step);
        #20 trig[channel] = 1'b0;
        #3 check(step);
    endtask

    task automatic clear_hits(string step);
        #2 hit_clr = 1'b1;
        hit_model = '{1'b0, 1'b0};
        #2 check(step);
        #10 hit_clr = 1'b0;
        #2 check(step);
    endtask

    task automatic reset(string step);
        #3 rst_n = 1'b0;
        model_reset();
        #2 check(step);
        #10 rst_n = 1'b1;
        #2 check(step);
    endtask

    initial begin
        model_reset();
        edges = 0;

        // reset
        // rst_n starts unknown and falls at 1 ns, since the reset acts on its edge.
        #1 rst_n = 1'b0;
        #4 check("in reset");
        #10 rst_n = 1'b1;
        #5 check("after reset");

        // every code, through both channels
        for (int code = 0; code < 16; code++) begin
            second_code = (7 * code + 3) % 16;
            shift_code(second_code, "shift, second channel");
            shift_code(code, "shift, first channel");
            cycle(1'b0, 1'b1, "load");
            expect_code(0, code, "load, first channel");
            expect_code(1, second_code, "load, second channel");

            // a trig inside blanking, at a different edge for each code
            idle(code % BLANK_CYCLES, "blanking");
            pulse_trig(code % 2, "trig during blanking");
            expect_hit(code % 2, 1'b0, "trig during blanking");
            idle(BLANK_CYCLES - code % BLANK_CYCLES, "blanking");
            pulse_trig(code % 2, "trig after blanking");
            expect_hit(code % 2, 1'b1, "trig after blanking");
            expect_hit(1 - code % 2, 1'b0, "other channel");
            clear_hits("hit_clr");
        end

        // last blanked edge and first free one
        shift_code(5, "shift");
        cycle(1'b0, 1'b1, "load 5");
        idle(BLANK_CYCLES - 1, "blanking");
        pulse_trig(0, "trig on the last blanked cycle");
        expect_hit(0, 1'b0, "trig on the last blanked cycle");
        idle(1, "end of blanking");
        pulse_trig(0, "trig on the first free cycle");
        expect_hit(0, 1'b1, "trig on the first free cycle");
        clear_hits("hit_clr");

        // a second load restarts blanking
        cycle(1'b0, 1'b1, "load");
        idle(BLANK_CYCLES / 2, "blanking");
        cycle(1'b0, 1'b1, "second load");
        idle(BLANK_CYCLES - 2, "blanking");
        pulse_trig(1, "trig after a second load");
        expect_hit(1, 1'b0, "trig after a second load");

        // blanking holds while gain_clk is stopped
        #1000 pulse_trig(1, "trig with gain_clk stopped");
        expect_hit(1, 1'b0, "trig with gain_clk stopped");
        idle(2, "end of blanking");
        pulse_trig(1, "trig after blanking");
        expect_hit(1, 1'b1, "trig after blanking");

        // hit_clr held wins over trig
        #2 hit_clr = 1'b1;
        hit_model = '{1'b0, 1'b0};
        pulse_trig(0, "trig during hit_clr");
        expect_hit(0, 1'b0, "trig during hit_clr");
        #2 hit_clr = 1'b0;
        #2 check("hit_clr released");

        // reset in the middle of a shift, and inside blanking
        shift_code(9, "shift");
        shift_code(12, "shift");
        cycle(1'b0, 1'b1, "load");
        cycle(1'b1, 1'b0, "shift");
        cycle(1'b0, 1'b0, "shift");
        reset("reset during a shift");
        expect_code(0, 0, "reset during a shift");
        expect_code(1, 0, "reset during a shift");
        pulse_trig(0, "trig after reset");
        expect_hit(0, 1'b1, "trig after reset");
        clear_hits("hit_clr");
        shift_code(3, "shift after reset");
        shift_code(10, "shift after reset");
        cycle(1'b0, 1'b1, "load after reset");
        expect_code(0, 10, "load after reset");
        expect_code(1, 3, "load after reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
