Model: soft clips and the fast shaper's form
============================================

The first model put each soft clip through ``limexp``, as
``floor + w ln(1 + limexp((x - floor) / w))``. OpenVAF continues ``limexp``
as a straight line above its cutoff, so an argument near 100 (the bank's
compression factor at rest, 0.98 over its 0.01 width) gave a logarithm that
was far too small. With a DC current of 10 uA into the input at code 15, ssout moved
82.7 mV instead of the 111 mV of the equations, and the model's slow swings at
tt came out 22 to 26% under the transistors' at every charge (model bench, tt).

Fix: every soft clip is ``max(x, 0) + w ln(1 + exp(-|x| / w))``, which is
exact far from the knee on both sides. The same DC case now gives 111.0 mV,
and tests/test_model.py runs the compiled model against its own equations.

The fast shaper was first written as ``s tau / (1 + s tau)^2`` on the bank's
current. That is CR-RC on a voltage step, and on a current it gives a bipolar
pulse that peaks with the input (2.5 ns after it instead of 11.3 ns). X
integrates the current, so the current-to-fsout transfer is two equal poles.
The fit on the drawn core then gives 4.9 ns at tt.
