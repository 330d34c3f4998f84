chctl: crossing bound below the input delay
============================================

The first flow run (60 um die) bounded every path from gain_clk to trig with
set_max_delay 5. The inputs rst_n and hit_clr already carry a 5 ns input
delay, so the path from rst_n through the reset gate to the hit register
could not meet it. The fast corner gave -0.016 ns (ff_n40C_1v95, 5% derate,
flow's parasitics), and the slow corner only 0.009 ns (ss_100C_1v60).

Fix: the bound is half a gain_clk period, 10 ns, input delay included. On
the same 60 um die the worst slack became 0.460 ns at the slow corner and
0.185 ns at the fast corner, both on hold paths, with no routing violation.
The 45 um die that the flow now uses gives 0.441 ns and 0.181 ns.
