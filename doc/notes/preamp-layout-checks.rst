Preamplifier layout: DRC and LVS on the first drawing
=====================================================

The first drawing of the preamplifier failed three checks, each mended in
layout/core.py.

* li.3 (KLayout 27, Magic 162 places): in the gain bits, single fingers of
  0.15 um sit 0.48 um apart, and their gate bars' li, which enclosed the
  licons by 0.08 along the bar, came 0.15 um apart. The li now encloses the
  licons by 0.08 across the bar only.
* nwell.1: the well of the 0.42 um wide pseudo-resistor in the regulation
  amplifier was 0.78 um tall. Every well is now at least 0.84 um.
* LVS: the slow cascodes sit in wells on their own branch nodes, and strips
  1 um apart merged their wells, which joined the branch nodes. Strips of
  different bodies are now 1.3 um apart, past the 1.27 um well spacing.
