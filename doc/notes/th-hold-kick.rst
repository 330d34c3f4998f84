Track-and-hold: release kicked the slow baseline
================================================

Reconnecting the 2 pF hold capacitor at the held level pulled ssout down by
0.4 V and drove the slow OTA's input pair hard. Its gate capacitance pulled vbl
down by 130 mV through a 10 kOhm source.

Fix: a 20 kOhm and 2 pF filter inside sshaper at the OTA's reference input. The
kick is now 2.2 mV for about 50 ns.
