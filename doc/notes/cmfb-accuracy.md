# CMFB accuracy over corners and mismatch

The first cut left the settled output CM 51 mV (tt) to 81 mV (ff) below vdd/2, and eight
mismatch samples at ff_cold spread it by a sigma of 23 mV, up to 137 mV on one sample. The CM
loop's DC gain was not the problem (above 40 dB at 10 kHz). The error amplifier has to deliver a
small DC current imbalance to feed the load fingers, and with 37 kΩ between its split tails every
microampere of imbalance costs about 45 mV at its input.

## Where the error came from

An operating-point deck with the pair, tail and fold currents printed at the five corners
(signoff sim on a working configuration, schematic) showed two systematic parts:

- The PMOS and NMOS fold mirrors changed their ratio with vdd, by up to 6% at 1.32 V, because the
  fold and load-gate nodes sit 0.3 to 0.5 V away from their diodes.
- The CMFB tails ran 5% above their nominal ratio at ff_hot, where the tail node sits high.

Turning mismatch off device by device (mm_ok=0 on a copy of the cell, startup bench at ff_cold,
8 samples) showed that the fixed-load reference of the OTA (one NMOS unit and one PMOS finger)
and the CMFB's reference diode with its tails each gave about 15 to 19 mV of the 23 mV sigma.

## What was tried

| attempt | change | result | run |
| --- | --- | --- | --- |
| 1 | no degeneration, fold mirror at 1:10, a fixed 18 µA sink on the load gate | the fold's range shrinks to 0 to 4 µA; at ff_hot it saturates and the output CM sits 404 mV low | operating-point deck, five corners |
| 2 | self-cascoded PMOS fold mirror (wide drain side over narrow 2 µm source side) | ratio error gone, but start-up from power-down at ss_hot took 4.7 µs | startup bench, ss_hot |
| 3 | longer lower halves in the NMOS stacks (tails 4 µm, fold 8 µm) and four units in the OTA's fixed-load reference | nominal CM error -46 to +32 mV, sigma 24 mV, up to 76 mV over 16 samples at ff_cold | startup bench, ff_cold and ss_hot, 16 samples |
| 4 | attempt 3 plus a 2.9 pF cap_cmim across a shorter degeneration resistor (25 kΩ) | nominal -30 to +23 mV, sigma 11 mV, at most 53 mV over 16 samples | startup bench, ff_cold and ss_hot, 16 samples; loop bench, five corners |

Removing the degeneration outright does not help at a fixed CM crossover. The error is the load
imbalance over the loop's transconductance, and the crossover fixes that transconductance
whatever sits between the pair and the load gate. Attempt 1 showed the other cost: an
undegenerated pair saturates at about 60 mV of input, so the loop loses control instead of
degrading gently.

## Lead compensation

The CM loop's phase fell by 90° between 1 and 5 MHz, spread over the load-gate node, the fold and
the output stage rather than one pole. A capacitor across the degeneration resistor is a lead
network: above its zero the pair sees less degeneration, which adds phase near the crossover. At
37 kΩ it took the CM margin at ff_hot from 49° to 74° at the same crossover, so the resistor could
drop to 25 kΩ for 1.5 times the loop transconductance. A cap_cmim of 44 × 44 µm (2.9 pF) across
25 kΩ gives 63° at ff_hot and 72° to 91° elsewhere (loop bench, five corners, schematic). Sense
capacitors across the CM sense resistors were tried first and gave under 1°.

## Result

The settled output CM now lies within -30 mV (ff_cold) to +23 mV (ss_hot) of vdd/2 at the five
corners, and 16 samples at each of ff_cold and ss_hot stayed within 53 mV. The start-up time at
ss_hot is 1.62 µs, with a sigma of 7 ns over 16 samples. The project's own rows hold the settled
CM and the start-up time over 40 samples at the corners where each is worst.
