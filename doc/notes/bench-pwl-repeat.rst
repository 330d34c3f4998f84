Bench: a repeated PWL comb lost pulses
======================================

A periodic PMT train was tried as one behavioural source with a PWL comb that
repeats (r=) to force time steps at each pulse. ngspice set breakpoints only on
the first period, so the second pulse of a 1.8 us train was stepped over and
its charge was lost (0 instead of 160 fC).

Fix: one pmt_pulse instance a charge, each with its own comb; the benches with
many charges are generated from a plan (meas/chain_plan.py, meas/gain_plan.py).
