Bench: threshold search too slow for the mismatch row
=====================================================

thr_spread first found the comparator's static trip point by a DC sweep of the
whole channel and then stepped the charge through alterparam and reset. The DC
sweep took about four minutes, each reset re-read the kit for nine seconds, and
a plain secant on the comparator's saturating gain stage jumped about. One
sample took three to five minutes, which is far over the CI budget for 30.

Fix: the charge is the value of a DC source that scales the PMT pulse, changed
by alter without a reset, and the threshold charge is bracketed between a
charge that does not fire and one that does. Secant steps on the gain stage's
dip, with a bisection after any step that fails to halve the bracket, close it
to 0.006 p.e. in about ten transients: one sample takes about one minute.
