Startup bench: out of memory in CI
==================================

The startup bench carried three biases, each with 32 channels' load (96
channel loads), and ngspice took 5.4 GB for it: the kit's binned models cost
about 1 MB a transistor (32 fast shapers alone took 1.8 GB). Four corners of
it at once, beside the other benches, ran the 23 GB machine out of memory, and
the kernel killed three of the runs in a CI run of commit 143b1e5 (startup: 3
of 4 runs gave no value, exit code -9).

Fix: one loaded bias is ramped twice in one deck, in 1 us and then in 1 ms
(alterparam and reset), and the forced start carries channel 0's load alone,
since the other channels draw no DC current from vn, vbl_f or vbl_s. The
supplies are ideal sources, so the channels' supply current cannot move the
forced start either: with 0.5 Ohm in each supply the ratio read 0.9989 with
this split against 1.000 with the full load on both. The deck now takes
1.9 GB and about 45 s at tt (startup bench, tt: i_ratio = 1, i_forced_ua =
10.492).
