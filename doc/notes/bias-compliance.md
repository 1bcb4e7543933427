# Bias output compliance

Every output of the bias block is a cascoded mirror whose cascode gate sits one rppd drop away
from the mirror's gate line, so the mirror devices run about 60 mV above their Vdsat without a
separate cascode-bias branch. The compliance was checked in a bias bench, since removed, by sweeping the ib_ota
node from 0.3 to 0.6 V and the ib_dac node over vdd − 0.62 to vdd − 0.42 V, and taking the worst
Vds − Vdsat of the mirror and cascode devices.

## What failed

With the first sizes (PMOS mirror 16/2 µm at gm/ID 10, rppd of 33 µm in the PMOS reference) the
PMOS mirror's margin was −2.6 mV at ff_hot, because Vdsat rises at 125 C while the rppd drop set
its Vsd to about 0.22 V at every corner. Raising that resistor to 45 µm fixed ff_hot, but ss_hot
then showed 7 mV on the PMOS cascode at 0.6 V and −30 mV on the NMOS sink's cascode at the low
end of the ib_dac sweep, at that time vdd − 0.65 V.

## Fix

The PMOS mirror went to 24/2 µm (gm/ID 12), the PMOS cascodes to 32/1 µm, the NMOS mirrors to
24/8 µm and the NMOS cascodes to 20/1 µm, which lowers each Vdsat by 20 to 40 mV. The ib_dac sweep
was narrowed to vdd − 0.62 to vdd − 0.42 V, because the DAC diode's measured node is vdd − 0.59 V
at worst (ss_cold). Worst margins after the fix:

| corner | ib_ota, 0.3 to 0.6 V (mV) | ib_dac (mV) | DAC diode node (V) |
| --- | --- | --- | --- |
| tt | 89 | 85 | 0.673 |
| ss_cold | 112 | 100 | 0.494 |
| ss_hot | 31 | 15 | 0.536 |
| ff_cold | 88 | 92 | 0.835 |
| ff_hot | 49 | 64 | 0.882 |

At ss_hot the 15 mV is at the sweep's low end, 0.46 V; at the DAC's real node of 0.536 V the sink
has about 90 mV. The ib_ota current changes by less than 0.05% over its sweep, the ib_dac current
by less than 0.25%.

## Runs

The bias bench at all five corners through signoff sim of a working configuration that lists the
cells bias and dac. No row ran that bench, so it was removed; in the channel the bias block is
judged through the start-up, supply-current and small-signal rows.
