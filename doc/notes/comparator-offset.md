# Comparator: offset sigma of the first sizing

The first sizing had the input pair at W 8 um, L 0.5 um and the cross-coupled devices at
L 0.13 um (NMOS and PMOS, W 2 um). A trip-point bench of the comparator alone, with fixed-seed
mismatch at tt, gave a trip-point sigma of 5.1 mV over the 9 samples run (trip points from -5.4 to
+9.0 mV), above the 4 mV that the offset budget allows.

A separate operating-point run of diode-connected pairs at 10 uA with the kit's mismatch
models (30 seeds) gave a sigma of the gate-voltage difference of 2.1 mV for the input pair,
12.7 mV for the 2/0.13 um NMOS and 7.1 mV for the 2/0.13 um PMOS. The input pair alone
accounts for only 2.1 mV. The rest is the cross-coupled NMOS, whose offset reaches the
input divided by the pair's integration gain, about (gm/ID) times the NMOS threshold, or
roughly 3 here.

The input pair was doubled to W 16 um, the cross-coupled NMOS went to 4/0.5 um and the
PMOS to 4/0.35 um. The decision delay rose from 0.61 ns to 0.83 ns at tt, far inside the
300 ns allowed.

That bench drew other mismatch than the channel, because draws follow the instance order, and it
has since been replaced by the trip bench, which finds the trip point inside the channel
(the note Mismatch benches).
