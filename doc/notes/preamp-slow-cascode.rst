Preamp: slow cascode driven into triode at 100 p.e.
===================================================

The first slow bank had its cascode gates on a fixed bias. At the 100 p.e.
peak the cascode's gate-source voltage rises and its gate coupling pulls the
cells into triode: the islow charge at 100 p.e. came out about 40% low.

Fix: the slow cascode gate is driven one cascode drop under the gate line by
a replica that carries a copy of the signal, and the wide slow cascodes sit in
wells tied to their own source. The islow charge at 100 p.e. is now 4.6% under
the line through small charges (design run at tt, pin held at 0.25 V by a
source), above the 0.5% share of the budget. In the whole channel the held
values at code 15, 0.33 to 100 p.e., stay within 0.33% of full scale of their
line (chain, tt, schematic).
