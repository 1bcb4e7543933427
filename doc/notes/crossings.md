# Crossings

The five locked corners pair slow transistors with slow passives at 1.08 V and fast with fast at
1.32 V. The specification's ranges also allow the crossings below, so each block's shortest bench
was run once at each of them, outside CI. Every row held at every crossing. The figures come from
the drawn core's extraction with the other blocks as schematics, and none of them asks for a new
row.

| corner | transistors | vdd (V) | temp (C) | rppd, cap_cmim |
| --- | --- | --- | --- | --- |
| ss_cold_hv | ss | 1.32 | −40 | wcs |
| ff_hot_lv | ff | 1.08 | 125 | bcs |
| ss_bcs_lv | ss | 1.08 | 125 | bcs |
| ss_bcs_hv | ss | 1.32 | 125 | bcs |
| ff_wcs_lv | ff | 1.08 | −40 | wcs |
| ff_wcs_hv | ff | 1.32 | −40 | wcs |

## Results

| figure (row) | ss_cold_hv | ff_hot_lv | ss_bcs_lv | ss_bcs_hv | ff_wcs_lv | ff_wcs_hv | limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| transimpedance (dBΩ) | 80.62 | 78.98 | 78.97 | 79.04 | 80.59 | 80.63 | 78 to 82 |
| bandwidth (MHz) | 1.223 | 1.739 | 1.729 | 1.730 | 1.226 | 1.227 | ≥ 1.0 |
| phase margin (°) | 70.7 | 72.7 | 73.5 | 72.6 | 69.9 | 69.7 | ≥ 55 |
| CM phase margin (°) | 85.9 | 59.8 | 60.7 | 58.3 | 85.7 | 84.4 | ≥ 45 |
| noise (pA/√Hz) | 3.47 | 5.44 | 5.60 | 5.58 | 3.38 | 3.36 | ≤ 6 |
| start-up (µs) | 0.745 | 0.800 | 0.834 | 0.815 | 0.720 | 0.676 | ≤ 2 |
| output CM after start-up (mV) | 26.4 | 5.3 | 16.4 | 14.7 | 10.4 | 34.3 | ≤ 100 |
| comparator decision (ns) | 0.70 | 0.99 | 1.34 | 0.96 | 0.76 | 0.54 | ≤ 300 |
| supply change after done (µA) | 0.037 | 0.007 | 0.025 | 0.024 | 0.061 | 0.054 | ≤ 0.1 |
| trip point (mV) | 0.02 | 0.01 | −0.01 | 0.07 | −0.13 | −0.05 | |

Slow transistors with fast passives at 125 C give the worst noise, 5.60 pA/√Hz, above the
5.41 pA/√Hz of ss_hot: the bcs rppd is lower, so the OTA's noise is divided by a smaller Rf, while
the transistors are as noisy as at ss_hot. The lowest CM phase margin, 58.3°, is also at ss_bcs,
at 1.32 V. The bandwidth at the wcs passives stays near ss_cold's 1.22 MHz whatever the
transistors. ff at 1.08 V behaves like ff_hot with a 0.2 dB higher transimpedance.

The same runs on the core's schematic, made before the core was drawn, gave CM phase margins up
to 5.3° higher; the extraction's wiring costs that margin. The other figures moved by less than
0.8° of differential margin, 0.002 MHz of bandwidth and 0.07 µs of start-up.

## Commands

A scratch copy of the configuration whose include points at a copy of the locked limits with the
six corners added (build/mismatch/crossings, not committed), then:

```
signoff sim build/mismatch/crossings/orit.toml ac loop noise startup trip \
    --corner ss_cold_hv,ff_hot_lv,ss_bcs_lv,ss_bcs_hv,ff_wcs_lv,ff_wcs_hv \
    --samples 0 --out build/mismatch/crossings/run_extracted -j 3
```

Each crossing corner is written like the locked ones, for example:

```
[[corner]]
name = "ss_bcs_lv"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
```
