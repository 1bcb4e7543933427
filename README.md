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

The channel meets every row of its specification at the five locked corners, tt (1.2 V, 27 C),
ss_cold and ss_hot (1.08 V, -40 and 125 C), ff_cold and ff_hot (1.32 V, -40 and 125 C), with
the core (OTA, CMFB and feedback network, 402 × 325 µm) drawn by layout/core.py and simulated
from Magic's extraction with its parallel fingers merged, and the bias block, DAC and
comparator as schematics. Only the stretch noise row is missed (4.22 against 4 pA/√Hz at tt).
doc/datasheet.md has the channel's ports, timing, every row with its worst figure and the
curves. The rows' figures there and below come from the CI run (`.ci/run` on a clean clone) of
commit 60cdd30 on 2026-12-23, in which `signoff run signoff/core.toml` and
`signoff run signoff/orit.toml` both ended SIGNOFF PASS.

| row | limit | worst |
| --- | --- | --- |
| transimpedance at 100 kHz | 78 to 82 dBΩ | 78.93 dBΩ (ff_cold) |
| -3 dB bandwidth | ≥ 1.0 MHz | 1.128 MHz (ss_hot) |
| loop phase margin | ≥ 55° | 66.6° (ff_cold) |
| input noise at 100 kHz | ≤ 6 pA/√Hz | 5.42 pA/√Hz (ff_hot) |
| calibration done after enable | ≤ 10 µs | 8.50 µs |
| residual offset after calibration | ≤ 15 mV | 2.62 mV (ss_cold) |
| residual within 15 mV, model, 40 samples at ss_cold and ss_hot | share ≥ 0.95 | 1.00 at both |
| model against transistors, 3 samples at each slow corner | ≤ 5 mV | 0.25 mV, same code on all six |
| supply current at tt | ≤ 1.0 mA | 0.848 mA |
| HD3 at 0.8 Vpp (stretch) | ≤ -50 dBc | -78.6 dBc |
| orit_cal slack, slow and fast corner, 5% derate | ≥ 0 ns | 0.296 and 0.125 ns |
| router violations | 0 | 0 |

![calibration at tt](doc/plots/calibration_tt.png)

The search ends on code 22 at tt, which a hand calculation of the centred search expects for
the 5 µA source offset. The calibration model in model/ is fed by each sample's short benches
(doc/notes/model.md) and agrees with the full transient to within 0.25 mV on the six samples
that run both. `make yield` at the same commit drew 10,000 channels at each slow corner from
the 40 measured samples; all ended within 15 mV (Wilson 95% interval 99.96 to 100%), and
99.44% within 10 mV at ss_hot (doc/datasheet.md).

That run took 14.4 minutes on 8 cores (106 CPU minutes; the rows 8.8 minutes, the planted
faults 4.7), and the plots come from it. Simulating the core from a netlist with its parallel
fingers merged, not one device a finger, brought CI down from 38.8 minutes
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
| `make layout` | draws the core (OTA, CMFB and feedback network) into build/gds/core.gds with the kit's PCells, through $PYTHON_EXE, and redraws doc/plots/core_layout.png |
| `make extract` | extracts the drawn core with `signoff extract` (Magic) and merges its parallel fingers into build/extracted/core_merged.spice, the netlist that signoff/orit.toml simulates |

`signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: ota, cmfb, fbnet, bias, dac, comparator, and the levels core and channel |
| rtl/ | orit_cal.sv, the calibration logic |
| layout/ | core.py, the script that draws the core, and merge_fingers.py, which merges the parallel fingers of its extraction for simulation |
| benches/ | ngspice decks, one for each figure, with their post-processing |
| measure/ | waveform measurements used by the benches, tested in tests/ |
| model/ | the calibration model, its parameters from the short benches, and the yield estimate |
| flow/ | orit_cal through the kit's stock OpenROAD flow |
| scripts/ | the datasheet's plots |
| gmid/ | the gm/ID sweep and lookup from which every device is sized |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests, the logic testbench (tests/rtl) and planted faults (tests/faults) |
| doc/ | the datasheet, the design review table, design notes and plots |
