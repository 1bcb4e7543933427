# The I/Q pair on its supply network

The pair's benches (benches/lib/pair_bench.spice) feed both channels and every driver through
a supply network outside the IP, so that each channel sees the other's switching. Each rail
has a bond wire of 2.0 nH and 0.10 Ω (25 µm gold, 2 mm), a pad of 0.35 pF, and the ring's
series resistance from the pad to the farther channel, 6.5 Ω for vdd (Metal2) and 8.5 Ω for
vss (Metal1), taken from the channel's 4 µm ring at the kit's high sheet resistances and
counted as common to both channels, which overstates the coupling. i gets +5 µA of source
offset and q -5 µA, so the two searches flip different bits at the same clock edges.

## Runs

| run | corner | done i, q | residual i, q | codes i, q |
| --- | --- | --- | --- | --- |
| `signoff sim signoff/iq.toml pair_cal`, commit f39b54b (trimmed channel) | ss_cold | 8.50, 8.50 µs | 2.69, 2.69 mV | 22, 41 |
| the same bench on the channel before its trim (branch work, not in main's history) | tt | 8.50, 8.50 µs | 1.90, 1.90 mV | |
| the same | ss_hot | 8.50, 8.50 µs | 2.34, 2.34 mV | |
| the same | ff_cold | 8.50, 8.50 µs | 1.39, 1.39 mV | |
| the same | ff_hot | 8.50, 8.50 µs | 0.87, 0.87 mV | |

The supply ring moved by 18.5 mV peak to peak during the search at ss_cold. pair_cal took
7.9 CPU minutes at ss_cold on a loaded machine and 2.2 to 3.2 CPU minutes a corner alone.

## Not yet recorded

`make pair_ac` (40 samples at ss_cold and ss_hot) and `make crosstalk` (tt and ff_hot) exist
but their figures are not recorded. The crosstalk post-processing failed at tt on its count of
idle strobes before the tone ("4 idle falling edges before the tone, not 6"). Both stand in
signoff/pending.
