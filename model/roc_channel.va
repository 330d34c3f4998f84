// roc_channel: behavioural model of one readout channel, continuous time only

`include "constants.vams"
`include "disciplines.vams"

// smooth max(x, 0) over a width w, exact far from the knee on both sides
`define soft_plus(x, w) (max(x, 0) + (w) * ln(1 + exp(-abs(x) / (w))))

module roc_channel(vdd, vss, in, g0, g1, g2, g3, vth, hold, trig, qout, fsout, ssout);
    inout vdd, vss, in, g0, g1, g2, g3, vth, hold, trig, qout, fsout, ssout;
    electrical vdd, vss, in, g0, g1, g2, g3, vth, hold, trig, qout, fsout, ssout;

    // internal states, each in volts: the mirror's copy of the input current
    // (1 V per A), the fast shaper's two poles, Y, the slow shaper's two
    // poles and the hold capacitor
    electrical mirror, fast_a, fast_b, y, slow_a, slow_b, held;

    // input: common-gate node and the mirror's pole
    parameter real in_rest = 0.5 from (0:inf);
    parameter real in_resistance = 20 from (0:inf);
    parameter real tau_mirror = 1n from (0:inf);

    // gain bits: logic threshold at vdd/2
    parameter real bit_width = 0.05 from (0:inf);

    // bank ratios at gain 1 (each bank's current over the input's)
    parameter real fast_ratio = 0.1 from (0:inf);
    parameter real slow_ratio = 0.05 from (0:inf);

    // fast shaper: X's CR and the active RC, two equal poles on the fast bank's
    // current; fsout pulses down from its rest
    parameter real fast_tau = 5n from (0:inf);
    parameter real fast_gain = 10k from (0:inf);
    parameter real fast_rest = 0.9;
    parameter real fast_floor = 0.3;
    parameter real fast_soft = 0.02 from (0:inf);

    // slow bank into Y, with its compression as Y rises
    parameter real y_cap = 25.9p from (0:inf);
    parameter real y_tau = 200n from (0:inf);
    parameter real compress1 = 0;
    parameter real compress2 = 0;
    parameter real compress_min = 0.02 from (0:1);
    parameter real compress_soft = 0.01 from (0:inf);

    // slow shaper: two poles after Y, pulses down from its rest
    parameter real slow_tau = 80n from (0:inf);
    parameter real slow_gain = 2 from (0:inf);
    parameter real slow_rest = 0.9;
    parameter real slow_floor = 0.1;
    parameter real slow_soft = 0.02 from (0:inf);

    // comparator: trig high while fsout is below vth
    parameter real trig_width = 2m from (0:inf);

    // track and hold: switch, 2 pF, pedestal against level, buffer
    parameter real hold_cap = 2p from (0:inf);
    parameter real switch_resistance = 1.8k from (0:inf);
    parameter real hold_leak = 1e-15 from [0:inf);
    parameter real pedestal0 = 0;
    parameter real pedestal1 = 0;
    parameter real pedestal_level = 0.6;
    parameter real buffer_offset = 0;
    parameter real buffer_floor = 0.25;
    parameter real buffer_soft = 0.01 from (0:inf);

    real supply, b0, b1, b2, b3, gain, signal, fast_in, slow_in, squeeze;
    real y_level, fast_out, slow_line, slow_out, holding, track, level, out_line;

    analog begin
        supply = V(vdd, vss);

        // gain code, G = 1 + g3 + g2/2 + g1/4 + g0/8
        b0 = 0.5 * (1 + tanh((V(g0, vss) - supply / 2) / bit_width));
        b1 = 0.5 * (1 + tanh((V(g1, vss) - supply / 2) / bit_width));
        b2 = 0.5 * (1 + tanh((V(g2, vss) - supply / 2) / bit_width));
        b3 = 0.5 * (1 + tanh((V(g3, vss) - supply / 2) / bit_width));
        gain = 1 + b3 + b2 / 2 + b1 / 4 + b0 / 8;

        // input current, positive when the anode pulls charge out of in
        I(in, vss) <+ (V(in, vss) - in_rest) / in_resistance;
        signal = (in_rest - V(in, vss)) / in_resistance;
        I(mirror, vss) <+ V(mirror, vss) - signal;
        I(mirror, vss) <+ ddt(tau_mirror * V(mirror, vss));

        // fast bank into X and the active RC: on a current, CR-RC is two equal poles
        fast_in = fast_ratio * gain * V(mirror, vss);
        I(fast_a, vss) <+ V(fast_a, vss) - fast_gain * fast_in;
        I(fast_a, vss) <+ ddt(fast_tau * V(fast_a, vss));
        I(fast_b, vss) <+ V(fast_b, vss) - V(fast_a, vss);
        I(fast_b, vss) <+ ddt(fast_tau * V(fast_b, vss));
        fast_out = fast_rest - V(fast_b, vss);
        fast_out = fast_floor + `soft_plus(fast_out - fast_floor, fast_soft);
        V(fsout, vss) <+ fast_out;

        // slow bank into Y: the bank gives less as Y rises, never below compress_min
        y_level = V(y, vss);
        squeeze = 1 + compress1 * y_level + compress2 * y_level * y_level;
        squeeze = compress_min + `soft_plus(squeeze - compress_min, compress_soft);
        slow_in = slow_ratio * gain * V(mirror, vss) * squeeze;
        I(y, vss) <+ y_level * y_cap / y_tau - slow_in;
        I(y, vss) <+ ddt(y_cap * y_level);

        // slow shaper's two poles and its output floor
        I(slow_a, vss) <+ V(slow_a, vss) - y_level;
        I(slow_a, vss) <+ ddt(slow_tau * V(slow_a, vss));
        I(slow_b, vss) <+ V(slow_b, vss) - V(slow_a, vss);
        I(slow_b, vss) <+ ddt(slow_tau * V(slow_b, vss));
        slow_line = slow_rest - slow_gain * V(slow_b, vss);
        slow_out = slow_floor + `soft_plus(slow_line - slow_floor, slow_soft);
        V(ssout, vss) <+ slow_out;

        // comparator
        V(trig, vss) <+ supply * 0.5 * (1 + tanh((V(vth, vss) - fast_out) / trig_width));

        // track and hold: hold = 1 opens the switch
        holding = 0.5 * (1 + tanh((V(hold, vss) - supply / 2) / bit_width));
        track = (1 - holding) / switch_resistance + hold_leak;
        I(held, vss) <+ (V(held, vss) - slow_out) * track;
        I(held, vss) <+ ddt(hold_cap * V(held, vss));
        level = V(held, vss);
        out_line = level + buffer_offset + holding * (pedestal0 + pedestal1 * (level - pedestal_level));
        V(qout, vss) <+ buffer_floor + `soft_plus(out_line - buffer_floor, buffer_soft);
    end
endmodule
