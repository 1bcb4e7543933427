# ORIT

ORIT is one baseband transimpedance channel of a direct-conversion receiver on IHP SG13G2,
for automotive keyless entry and tyre-pressure radios. It takes the differential current of a
passive mixer into two virtual grounds and gives 80 dBΩ of differential output voltage with a
1.5 MHz pole. At enable, a successive-approximation search drives a 6-bit current DAC at the
virtual grounds until a StrongARM comparator on the outputs sees the sign flip, which cancels
the mixer's LO-leakage offset (5 µA, or 50 mV at the output) together with the channel's own.
The Q channel is a second instance.

```
                   +------------- Rf 5k || Cf 20p -------------+
   mixer (bench)   |                                          |
  Isrc,  Rs 2k  ---+-- inp --+--------+                       |
  Cs 20p, 5 uA     |         |  OTA   |-- outn ---------------+--+---> next stage
  offset        ---+-- inn --+        |-- outp ---------------+--+--->
                   |   ^  ^  +--------+                       |  |
                   |   |  |   ^ first-stage loads             |  +--> comparator --> cmp
                   |   DAC    +---------- CMFB <--------------+           ^ clk, cal_en
                   +------------- Rf 5k || Cf 20p -------------+          |
     iref --> bias --> ota, cmfb, dac          orit_cal (SystemVerilog): en, clk, cmp -> code[5:0], cal_en, done
```

## Results

![core layout](doc/plots/core_layout.png)

The core (OTA, CMFB and feedback network, 402 × 325 µm) is drawn by layout/core.py and is
clean in the kit's KLayout DRC and in LVS (`signoff run signoff/core.toml`, SIGNOFF PASS). Every
figure below comes from one run of `.ci/run` on a clean clone of commit 493f919 on 2026-12-22,
with the core simulated from its extracted netlist and the bias, DAC and comparator as
schematics, at the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and
125 C), ff_cold and ff_hot (1.32 V, -40 and 125 C). The channel bench runs orit_cal through
d_cosim with the kit's standard-cell buffers. Rows marked "40 samples" or "3 samples" are
fixed-seed mismatch runs.

| row | limit | worst | where | range |
| --- | --- | --- | --- | --- |
| transimpedance at 100 kHz | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.64 |
| -3 dB bandwidth | ≥ 1.0 MHz | 1.128 MHz | ss_hot | 1.128 to 1.861 |
| differential phase margin | ≥ 55° | 66.6° | ff_cold | 66.6 to 76.7 |
| CM phase margin | ≥ 45° | 58.5° | ff_hot | 58.5 to 87.1 |
| input noise at 100 kHz, code 21 | ≤ 6 pA/√Hz | 5.42 pA/√Hz | ff_hot | 3.49 to 5.42 |
| input noise at codes 0 and 63 (own row) | ≤ 6 pA/√Hz | 5.62 pA/√Hz | ff_hot | 3.68 to 5.62 |
| noise at tt (stretch) | ≤ 4 pA/√Hz | 4.22 pA/√Hz, missed | tt | |
| HD3 at 0.8 Vpp, tt (stretch) | ≤ -50 dBc | -78.6 dBc | tt | |
| transimpedance through the calibrated channel | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.63 |
| calibration time from enable | ≤ 10 µs | 8.50 µs | every corner, and 3 samples at ss_cold and ss_hot | |
| residual offset after calibration | ≤ 15 mV | 2.62 mV | ss_cold | 0.80 to 2.62 |
| residual offset, 3 samples at ss_cold and ss_hot | ≤ 15 mV | 5.48 mV | ss_hot | 0.59 to 5.48 |
| supply current, 1.2 V, 27 C, tt | ≤ 1.0 mA | 0.848 mA | tt | |
| start-up from enable | ≤ 2 µs | 1.01 µs | ss_hot | 0.64 to 1.01 |
| start-up, 40 samples at ss_hot (own row) | ≤ 2 µs | 1.03 µs | | |
| output CM after start-up from either rail (own row) | ≤ 100 mV | 30.5 mV | ff_cold | 11.7 to 30.5 |
| output CM, 40 samples at ff_cold and ss_hot (own row) | ≤ 100 mV | 57.9 mV | ff_cold | |
| comparator trip-point sigma, 40 samples (own row) | ≤ 4 mV | 3.12 mV | ss_hot | 2.30 to 3.12 |
| DNL at the mid-scale carry, 40 samples (own row) | ≤ 0.5 LSB | 0.19 LSB | ss_cold | |
| offset before calibration, 40 samples (own row) | ≤ 140 mV | 60.9 mV | ss_hot | 52.4 to 60.9 |
| DAC compliance at 1.08 V (own row) | ≤ 1 % | 0.70 % | ss_hot | |
| DAC error left by the filter bypass (own row) | ≤ 0.5 LSB | 0.27 LSB | ff_hot | |
| comparator decision time (own row) | ≤ 300 ns | 1.33 ns | ss_hot | |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | Icarus | |

The search ends on code 22 at tt, the code that a hand calculation of the centred search
expects for the 5 µA source offset. The Python model with its calibration yield and agreement
rows, and the logic's timing after the OpenROAD flow, are not built yet; they stand in
signoff/pending.

![calibration at tt](doc/plots/calibration_tt.png)

The plot was made by scripts/plot_channel.py from the channel bench at tt of the first cut, before the residual was centred and the core drawn; `make` draws the current one into build/plots.

## Set-up and use

The tools are those of the machine: ngspice 45, Icarus Verilog, KLayout's Python module in
$PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Python packages go into .venv.

| command | what it does |
| --- | --- |
| `make` | builds the logic, runs the whole-channel calibration at typical, prints its figures and writes build/plots/calibration.png |
| `make test` | what CI runs: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending; fails on SIGNOFF FAIL or ERROR |
| `make gmid` | writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos under build/gmid |
| `make layout` | draws the core (OTA, CMFB and feedback network) into build/gds/core.gds with the kit's PCells, through $PYTHON_EXE, and redraws doc/plots/core_layout.png |

`signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: ota, cmfb, fbnet, bias, dac, comparator, and the levels core and channel |
| rtl/ | orit_cal.sv, the calibration logic |
| layout/ | core.py, the script that draws the core |
| benches/ | ngspice decks, one for each figure, with their post-processing |
| measure/ | waveform measurements used by the benches, tested in tests/ |
| gmid/ | the gm/ID sweep and lookup from which every device is sized |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests, the logic testbench (tests/rtl) and planted faults (tests/faults) |
| doc/ | the design review table, design notes and plots |
