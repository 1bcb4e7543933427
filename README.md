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

<img src="doc/plots/channel_layout.png" alt="channel layout" width="600">

The channel is drawn as one cell of 454 × 756 µm (layout/channel.py): the comparator at the
top, the core in the middle, the DAC and the bias block below it, inside a vdd and vss ring.
The mixer's inputs leave at the bottom edge, the outputs and the feedback pins at the top, the
digital pins for orit_cal at the left, and the supplies as TopMetal1 strips along both side
edges, where a top level's TopMetal2 grid reaches them. The OTA's outputs (outp, outn)
and the feedback side (fbp, fbn) are separate pins, which the level above joins, so that a
loop-break bench can open the loop there. doc/integration.md says how the channel and
orit_cal are placed together, and lef/channel.lef and cells/channel.v are the views a digital
top level places the channel by.

## Results

| core | DAC | comparator | bias block |
| --- | --- | --- | --- |
| ![core layout](doc/plots/core_layout.png) | ![DAC layout](doc/plots/dac_layout.png) | ![comparator layout](doc/plots/comparator_layout.png) | ![bias layout](doc/plots/bias_layout.png) |
| 402 × 325 µm | 209 × 226 µm | 73 × 41 µm | 217 × 72 µm |

The channel meets every row of its specification at the five locked corners, tt (1.2 V, 27 C),
ss_cold and ss_hot (1.08 V, -40 and 125 C), ff_cold and ff_hot (1.32 V, -40 and 125 C), on the
channel drawn as one cell and simulated from its flat extraction, routes between the blocks
included, with its parallel fingers merged. Each of the four analog blocks is drawn by its own
script in layout/ and judged alone by its own configuration, and so is the channel, with its
LEF. The stretch noise row is missed (4.22 against 4 pA/√Hz at tt). doc/datasheet.md has the
channel's pins, timing, every row with its worst figure and the curves. The figures there and
below come from the CI run (`.ci/run` on a clean clone) of commit de05428 on 2026-12-23, in
which `signoff run` ended SIGNOFF PASS on every configuration: orit, channel, core, dac,
comparator and bias.

| row | limit | worst |
| --- | --- | --- |
| transimpedance at 100 kHz | 78 to 82 dBΩ | 78.93 dBΩ (ff_cold) |
| -3 dB bandwidth | ≥ 1.0 MHz | 1.129 MHz (ss_hot) |
| loop phase margin | ≥ 55° | 66.5° (ff_cold) |
| input noise at 100 kHz | ≤ 6 pA/√Hz | 5.42 pA/√Hz (ff_hot) |
| calibration done after enable | ≤ 10 µs | 8.50 µs |
| residual offset after calibration | ≤ 15 mV | 2.61 mV (ss_cold) |
| calibration after a 0.3 µs en-low pulse in the search (own) | done ≤ 10 µs, ≤ 15 mV | 8.60 µs, 2.61 mV |
| residual within 15 mV, model, 40 samples at ss_cold and ss_hot | share ≥ 0.95 | 1.00 at both |
| model against transistors, 3 samples at each slow corner | ≤ 5 mV | 0.22 mV, same code on all six |
| supply current at tt | ≤ 1.0 mA | 0.850 mA |
| HD3 at 0.8 Vpp (stretch) | ≤ -50 dBc | -78.6 dBc |
| orit_cal slack, slow and fast corner, 5% derate | ≥ 0 ns | 0.275 and 0.116 ns |
| router violations | 0 | 0 |

![calibration at tt](doc/plots/calibration_tt.png)

The search ends on code 22 at tt, which a hand calculation of the centred search expects for
the 5 µA source offset. An en-low pulse at any moment aborts the search at once, and a full
search follows the next rise of en (doc/notes/enable-glitch.md). The calibration model in
model/ is fed by each sample's short benches (doc/notes/model.md) and agrees with the full
transient to within 0.22 mV on the six samples that run both. `make yield` at the same commit drew 10,000
channels at each slow corner from the 40 measured samples; all ended within 15 mV (Wilson 95%
interval 99.96 to 100%), and 99.77% within 10 mV at ss_hot (doc/datasheet.md).

That run took 14.9 minutes on 8 cores, and the plots come from it. Simulating the channel from
a netlist with its parallel fingers merged, not one device a finger, keeps CI short
(doc/notes/ci-time.md).

## Set-up and use

The tools are those of the machine: ngspice 45, Icarus Verilog, KLayout's Python module in
$PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME with
openroad, yosys and klayout on the path, and `signoff`, the project's sign-off command. Python
packages go into .venv.

| command | what it does |
| --- | --- |
| `make` | builds the logic, runs the whole-channel calibration at typical, prints its figures and writes build/plots/calibration.png |
| `make test` | what CI runs: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending; fails on SIGNOFF FAIL or ERROR |
| `make gmid` | writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos under build/gmid |
| `make yield` | runs cal_yield on 40 samples at ss_cold and ss_hot, then the model on 10,000 channels a corner drawn like them, and prints the yield at 15 and 10 mV; not part of CI |
| `make layout` | draws the core, DAC, comparator and bias block into build/gds/ with the kit's PCells, through $PYTHON_EXE, then the channel as one cell from them, and redraws their pictures in doc/plots/ |
| `make lef` | writes the channel's LEF abstract, build/lef/channel.lef, which signoff compares with the committed lef/channel.lef |
| `make extract` | extracts each drawn block with `signoff extract` (Magic) and merges its parallel fingers into build/extracted/BLOCK_merged.spice, the netlists that signoff/orit.toml simulates |
| `make headroom` | runs the headroom bench at ss_cold and ff_hot and writes doc/notes/channel-headroom.md, every device's saturation margin; not part of CI |

`signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: ota, cmfb, fbnet, bias, dac, comparator, and the levels core and channel, with channel.v, its blackbox for the digital flow |
| rtl/ | orit_cal.sv, the calibration logic |
| layout/ | one script a drawn block (core.py, dac.py, comparator.py, bias.py) on the shared primitives of kit.py, channel.py, which places them as one cell and draws the routes between them, lef.py, which writes the channel's abstract, and merge_fingers.py, which merges the parallel fingers of an extraction for simulation |
| lef/ | channel.lef, the channel's abstract, generated by layout/lef.py |
| benches/ | ngspice decks, one for each figure, with their post-processing |
| measure/ | waveform measurements used by the benches, tested in tests/ |
| model/ | the calibration model, its parameters from the short benches, and the yield estimate |
| flow/ | orit_cal through the kit's stock OpenROAD flow |
| scripts/ | the datasheet's plots |
| gmid/ | the gm/ID sweep and lookup from which every device is sized |
| signoff/ | the sign-off configurations (the channel, and each drawn block alone), their locked limits and the pending list |
| tests/ | pytest tests, the logic testbench (tests/rtl) and planted faults (tests/faults) |
| doc/ | the datasheet, the design review table, design notes and plots |
