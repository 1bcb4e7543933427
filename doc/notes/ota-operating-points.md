# OTA core operating points

The core (cells/core.spice) joins the two-stage Miller OTA (cells/ota.spice), its continuous-time
CMFB (cells/cmfb.spice) and the feedback network (cells/fbnet.spice). An NMOS pair (240/3 µm,
90 µA each) drives PMOS loads at L = 4 µm. Five load fingers per side sit on a fixed bias line
(loadbias) and four on the CM loop's line (loadgate), so the one CM loop passes through both
stages. The second stage is a PMOS common source (128/0.5 µm) into NMOS sinks that are plain
mirrors of ib_ota. Cc is 5 pF with a 0.4 kΩ rppd nulling resistor per side. Rf is two 2.5 kΩ
rppd units per side, and Cf four 5 pF cap_cmim units per side with the top plate on the input.

The CMFB senses the outputs through two 50 kΩ rppd, compares the sense with a VDD/2 rppd divider
in an NMOS pair with split tails and a 25 kΩ degeneration resistor bridged by a 2.9 pF lead capacitor, and folds the error current
through PMOS and NMOS stacked mirrors onto a PMOS diode that is a replica of two load fingers.
The tables below come from the headroom and noise_breakdown benches on the channel with the
core, DAC, comparator and bias block simulated from their merged extractions, run with
`signoff sim signoff/orit.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and
`signoff sim signoff/orit.toml noise_breakdown --corner tt,ss_hot,ff_hot` in the clone of the
CI run of commit d184859. Both hold the channel at the calibrated code (22 for headroom, 21
for the noise figures) with the 5 µA source and the comparator idle. The extraction renames
the core's devices, so each is named here by its nets.

## Ports

| cell | ports |
| --- | --- |
| ota | inp inn outp outn loadgate startup ib en vdd vss |
| cmfb | outp outn loadgate startup ib en vdd vss |
| fbnet | inp inn outp outn vss |
| core | inp inn outp outn fbp fbn ib_ota ib_cmfb en vdd vss |

loadgate is the gate line of the CM-controlled load fingers (driven by the CMFB's diode) and
startup is the start-up request from the CMFB's detector to the OTA's pull-downs. ib of each
cell takes 10 µA into a stacked NMOS diode behind a series rppd. The core's outp and outn are
the OTA's own outputs and fbp and fbn the feedback network and CM sense, joined one level up.

## Currents and margins

Current of one input device (gate inp) and of one second-stage PMOS (gate stage1n, drain
outp), and the margin |Vds| − |Vdsat| of the input device and of the tightest other core
device meant to be saturated (diode-connected devices, the lower halves of stacked mirrors and
the CMFB's start-up detector left out, as in doc/notes/channel-headroom.md).

| corner | input device (µA) | its margin (mV) | second stage (µA) | tightest other core device |
| --- | --- | --- | --- | --- |
| tt | 91.2 | 188 | 230 | CMFB tail, 136 mV |
| ss_cold | 88.5 | 115 | 239 | CMFB tails, 65 and 73 mV |
| ss_hot | 91.0 | 29 | 219 | CMFB fold output (loadgate), −52 mV; CMFB error pair, 25 mV |
| ff_cold | 92.3 | 324 | 243 | CMFB tail, 213 mV |
| ff_hot | 94.8 | 239 | 225 | fixed loads, 70 mV |

The input pair at ss_hot keeps only 29 mV, as doc/notes/ota-headroom.md explains. The CMFB's
fold output device, the upper device of the fold mirror into the PMOS diode that sets
loadgate, is 52 mV into triode at ss_hot. It drives a diode, so its output resistance hardly
matters there, and the CM loop's rows hold at that corner (CM phase margin 78.6°, output CM
within 23 mV after start-up, CI run of d184859). The full device list at ss_cold and ff_hot
is in doc/notes/channel-headroom.md.

## Noise breakdown at tt

From the noise_breakdown bench at 100 kHz, code 21, 4.22 pA/√Hz in all: each device's
output noise divided by |Zt|, as .noise does for the total. The devices add up to the total's
power within 0.1%.

| device | input-referred (pA/√Hz) |
| --- | --- |
| input pair, each side | 1.93 |
| fixed loads, each side | 1.30 and 1.28 |
| CM-controlled loads, each side | 1.15 and 1.13 |
| Rf, each of four units | 0.65 |
| DAC units, bit 5 (32 units) | 1.09 |
| DAC units, bits 4, 3, 2, 1, 0 | 0.78, 0.54, 0.39, 0.27, 0.19 |
| DAC gate-line filter resistor | 0.44 |
| second-stage PMOS, each side | 0.21 |
| sinks, each side | 0.08 |
| bias block, CMFB and all others | under 0.07 each |

By block, the core gives 3.90 pA/√Hz, the DAC 1.60, the bias block 0.10 and the comparator
nothing measurable. At ss_hot the total is 5.41 pA/√Hz (core 5.15, DAC 1.64), and at ff_hot
5.42 (core 5.15, DAC 1.70).

## Closed-loop −3 dB point at ss_hot

At ss_hot, Rf is about 5.6 kΩ, Cf 22 pF (wcs), gm1 1.20 mS and Cc 5.5 pF, so the GBW is about
35 MHz and the loop gain at DC is 28 (from the loop bench). The RfCf pole is at 1.29 MHz. At
1.13 MHz, Zf = 5.6 kΩ/(1 + j0.875) and the half-circuit source is 1 kΩ in parallel with 44 pF,
which gives β = 0.187 at +19°. The amplifier gives 30.7 at −90°, and the output pole takes
another 3°, so T = 5.7 at −73° and T/(1 + T) = 0.942 (−0.52 dB). RfCf costs −2.47 dB, which
makes −2.99 dB against DC. At 100 kHz the closed loop already loses 0.30 dB (T is about 25 at
−26°), so the point at 1.13 MHz is −2.7 dB against 100 kHz, and the hand estimate of the −3 dB
point is about 1.18 MHz. The ac bench gives 1.129 MHz (CI run of d184859), which the input
pair's capacitance and the second pole account for.

## Power-down

With en low every gate line is at its off rail: biasgate and the CMFB's fold node at vss,
loadbias, loadgate and the CMFB's PMOS gates at vdd, both first-stage outputs at vdd, the
outputs pulled to vss by small NMOS switches, the start-up request held at vss and the VDD/2
divider open at its foot. The core then draws only leakage (the supply current is the 51.5 µA
of bench sources at tt, and 4 µA more at ff_hot). Every start therefore begins with the outputs
at 0 V and the inputs at the DAC current times Rf, near 90 mV, which the start-up path handles
(ota-startup.md).
