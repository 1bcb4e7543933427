# Centred calibration residual

The search keeps the last code whose output is not above the comparator's trip point. Before
this change the residual therefore lay between zero and one full step below the trip point,
always on the same side, with one step 5.0 mV at tt and 5.6 mV at ss_hot.

## Design

The DAC has two half units on its gate line, each 0.25 µA. One always feeds inn. The other
feeds inn while cal_en is high and inp once cal_en is low. During the search both halves are
on inn, which holds the output half a step (0.5 µA of differential current) below where it
settles after done, and after done the two halves cancel while the virtual grounds carry the
same total current as during the search. The logic is unchanged.

The search now keeps the last code c whose output during the search, V(c) minus half a step,
is not above the trip point T. After done the output is V(c), which lies within half a step
of T on either side, so the residual is plus or minus half a step plus the comparator's
offset. The OTA's offset is part of V(c) and is cancelled with the source's. The measured
centring step is −0.504 to −0.514 µA over the corners, against half an LSB of 0.499 to
0.512 µA (dac_dc, see the note on DAC sizing).

## Expected code

With ideal parts and a source offset Is, the output after done is Rf(2Is + (c − 31.5) step),
and the centred search ends on floor(32 − 2Is/step), held to 0 to 63. benches/channel_post.py
prints that as expected_code, and the tests check it at known offsets in both signs. Before
centring it was floor(31.5 − 2Is/step).

The bench's 5 µA source lands exactly on a decision of the centred search: at code 22 the
output during the search is zero. Codes 21 and 22 leave the same magnitude of residual,
half a step, and the trip point and the DAC's scale of each run pick one of them. The rule
that a tie keeps the higher code gives 22.

## Runs

`signoff sim signoff/orit.toml channel --corner X -j 1` for tt, ff_cold and ff_hot, and with
`--samples 3 -j 2` for ss_cold and ss_hot, schematic with the logic in Icarus. The first row
comes from the same bench with the DAC of the previous revision.

| run | final code | expected code | residual (mV) |
| --- | --- | --- | --- |
| tt, without centring | 21 | 21 | −3.05 |
| tt | 22 | 22 | +1.88 |
| ss_cold | 22 | 22 | +2.62 |
| ss_cold, sample 1 | 22 | 22 | −0.73 |
| ss_cold, sample 2 | 22 | 22 | +2.54 |
| ss_cold, sample 3 | 22 | 22 | +1.80 |
| ss_hot | 22 | 22 | +2.24 |
| ss_hot, sample 1 | 22 | 22 | −1.20 |
| ss_hot, sample 2 | 23 | 22 | +7.94 |
| ss_hot, sample 3 | 22 | 22 | +1.09 |
| ff_cold | 22 | 22 | +1.39 |
| ff_hot | 22 | 22 | +0.80 |

The residual now takes both signs. At tt the two runs differ by 4.93 mV, one step, and
together they put the trip point between −0.6 and +1.9 mV. Sample 2 at ss_hot ended one code
higher. By the rule above, a residual of +7.94 mV at code 23 places that sample's trip point
between about +5.1 and +10.7 mV at the output, which is that sample's comparator offset.

The model's search must hold the output half a step low while it decides, as the transistors
do, or it will part from them by a code whenever a trip point falls in the half step between.
