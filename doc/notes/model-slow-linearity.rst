Model: slow linearity at the slow corners
=========================================

The model's record (25 charges from 1 to 100 p.e. at code 15, held at the
slow peak) lies up to 2.90% of full scale off its best-fit line at ss_hot and
2.51% at ss_cold, against 2% (model bench, drawn preamp and fshaper, the other
blocks schematic). At tt it is 0.63%.

The model is not the cause. It matches the transistors' slow-shaper swing at
10 p.e. within 0.23% (ss_hot) and 0.13% (ss_cold), and at 50 p.e., which is
no fitting point either, within 0.56% and 0.86%. The slow path itself
compresses: in the model bench's own block deck the slow swing per p.e. at
100 p.e. is 0.847 (ss_hot) and 0.889 (ss_cold) of that at 10 p.e., and 0.967
at tt. This is the preamplifier's slow compression at 1.62 V (the slow
cascode line lags at the large edge and the cells leave saturation), the same
loss that the chain's slow_gain_100_10 row reads.

A fix belongs in the preamplifier's slow bank and its cascode drive, not in
the model or its fit.
