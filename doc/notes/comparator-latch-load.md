# Comparator: state-dependent load on the latch outputs

The first comparator drove a NAND SR latch straight from the StrongARM outputs (latn set,
latp reset). In a decision bench of the comparator alone at tt (private configuration with
the comparator as its only cell, since replaced by the trip bench inside the channel) the +50 mV strobe was right, but the following -1 mV
strobe still gave cmp = 1, and cmp_ok was 0.

The NAND inputs see a gate capacitance that depends on the state the SR latch holds (one
NAND output high, the other low, so their Miller charges differ). The StrongARM decides
within about 0.3 ns, and its input pair integrates for only part of that, so this imbalance
acted as a remembered offset larger than 1 mV: the latch favoured the side it had taken
before.

Each latch output now drives an inverter of its own. Both inverters start every strobe
from the same state, so latn and latp are loaded alike, and the inverter outputs set and
reset a NOR SR latch. The same bench then gave cmp_ok = 1 with a decision delay of
0.61 ns at tt.
