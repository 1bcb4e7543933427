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
channel's pins, timing, every row with its worst figure and the curves. The channel figures
below come from the CI run (`.ci/run` on a clean clone, empty HOME) of commit 5b057fb on
2026-12-23, in which `signoff run` ended SIGNOFF PASS on every configuration: orit, channel,
core, dac, comparator and bias. The channel then had its trim and its integration fixes but
the pair's configuration did not yet exist, and the flow still placed orit_cal alone.

| row | limit | worst |
| --- | --- | --- |
| transimpedance at 100 kHz, trim 16 | 78 to 82 dBΩ | 78.93 dBΩ (ff_cold) |
| transimpedance at trim codes 0 and 31 (own) | 78 to 82 dBΩ | 78.58 (ff_cold) and 80.95 dBΩ (ss_hot) |
| trim step, codes 0 to 31 (own) | 0.1 to 0.4% | 0.228 (ss_hot) to 0.290% (ff_cold) |
| -3 dB bandwidth | ≥ 1.0 MHz | 1.131 MHz (ss_hot) |
| loop phase margin, trim 16, 0 and 31 | ≥ 55° | 66.4° (ff_cold, code 0) |
| CM loop phase margin | ≥ 45° | 58.5° (ff_hot) |
| input noise at 100 kHz, trim 16, 0 and 31 | ≤ 6 pA/√Hz | 5.47 pA/√Hz (ff_hot, code 0) |
| calibration done after enable | ≤ 10 µs | 8.50 µs |
| residual offset after calibration | ≤ 15 mV | 2.61 mV (ss_cold) |
| calibration after a 0.3 µs en-low pulse in the search (own) | done ≤ 10 µs, ≤ 15 mV | 8.60 µs, 2.61 mV |
| residual within 15 mV, model, 40 samples at ss_cold and ss_hot | share ≥ 0.95 | 1.00 at both |
| model against transistors, 3 samples at each slow corner | ≤ 5 mV | 0.23 mV |
| supply current at tt | ≤ 1.0 mA | 0.850 mA |
| HD3 at 0.8 Vpp (stretch) | ≤ -50 dBc | -78.6 dBc |
| cmp bounce at a rising clk edge with 50 ps edges (own) | ≤ 15% of vdd | 0.27% (ss_hot) |
| antenna violations, kit deck on every drawn cell (own) | 0 | 0 |
| orit_cal slack, slow and fast corner, 5% derate | ≥ 0 ns | 0.275 and 0.116 ns |
| router violations | 0 | 0 |

![calibration at tt](doc/plots/calibration_tt.png)

The search ends on code 22 at tt, which a hand calculation of the centred search expects for
the 5 µA source offset. An en-low pulse at any moment aborts the search at once, and a full
search follows the next rise of en (doc/notes/enable-glitch.md). The calibration model in
model/ is fed by each sample's short benches (doc/notes/model.md) and agrees with the full
transient to within 0.23 mV on the six samples that run both. `make yield` at commit de05428 drew 10,000
channels at each slow corner from the 40 measured samples; all ended within 15 mV (Wilson 95%
interval 99.96 to 100%), and 99.77% within 10 mV at ss_hot (doc/datasheet.md).

That run took 24.4 minutes on 8 cores (174 CPU minutes). The plots come from the CI run of
de05428, before the trim, and were not redrawn. Simulating the channel from
a netlist with its parallel fingers merged, not one device a finger, keeps CI short
(doc/notes/ci-time.md).

## The I/Q pair

The receiver uses ORIT twice, as its I and Q channels. cells/pair.spice holds two drawn
channels, i and q, on one vdd, vss, clk and en, each with its own iref, inputs, outputs, code,
cal_en, cmp and trim. rtl/orit_pair.sv holds one orit_cal for each channel behind one input and
one output vector, because ngspice runs one Icarus simulation at a time, and it is also the top
that the OpenROAD flow places. Each channel has a 5-bit transimpedance trim (trim4 to trim0):
binary rppd branches beside Rf, switched by PMOS at the virtual grounds, about 0.25% a code,
with code 16 at the untrimmed transimpedance (doc/notes/trim.md). The start-up I/Q gain
calibration that will set q's trim (detector, search logic and model) is not built yet, and
signoff/pending lists it.

```
          supply network (ring 6.5/8.5 Ohm, bond wire 2 nH, pad 0.35 pF)
                 |                                   |
   mixer i --> [ channel i ] -- outp_i, outn_i        |
   mixer q --> [ channel q ] -- outp_q, outn_q        |
                 ^ clk, en shared                     |
        orit_pair (two orit_cal): cmp_i, cmp_q -> code_i, code_q, cal_en, done
```

signoff/iq.toml judges the pair on the drawn channel's flat extraction. In its bench pair_cal
both channels calibrate at once from one clock, with +5 µA of source offset on i and -5 µA on q,
every driver fed through the supply network. `signoff sim signoff/iq.toml pair_cal --corner
ss_cold` at commit f39b54b ended with both channels done at 8.50 µs, residuals of 2.69 mV and
codes 22 (i) and 41 (q), 7.9 CPU minutes. Each channel alone ends on the same code: 22 for i in
the channel bench, and 41 for q in one run of the channel deck with the offset reversed, at tt on
the channel before its trim. The other corners are in the CI run of the
submitted commit (`issues ci`); on the channel before its trim they gave 8.50 µs and 0.87 to
2.34 mV (doc/notes/pair.md). Gain and phase between i and q over mismatch (`make pair_ac`)
and crosstalk (`make crosstalk`) are make targets whose results are not yet recorded, and
signoff/pending says so. The crosstalk bench's post-processing stops at tt on the count of
idle strobes before the tone.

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
