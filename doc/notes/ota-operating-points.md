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
The tables below were made with the first cut's CMFB (37 kΩ, no lead capacitor) and its
one-unit fixed-load reference. They come from the benches ac, loop, noise, startup and hd3, and from two private
decks (an operating point, and the headroom check with ±40 µA of differential input), all run
with signoff sim on the schematic at the five locked corners.

## Ports

| cell | ports |
| --- | --- |
| ota | inp inn outp outn loadgate startup ib en vdd vss |
| cmfb | outp outn loadgate startup ib en vdd vss |
| fbnet | inp inn outp outn vss |
| core | inp inn outp outn ib_ota ib_cmfb en vdd vss |

loadgate is the gate line of the CM-controlled load fingers (driven by the CMFB's diode) and
startup is the start-up request from the CMFB's detector to the OTA's pull-downs. ib of each
cell takes 10 µA into a stacked NMOS diode behind a series rppd, so the pin sits at 0.33 to
0.55 V over the corners (0.40/0.33 V at ff_hot, 0.55/0.53 V at ss_cold for ib_ota/ib_cmfb).

## Stage outputs

Mixer offset of 5 µA applied, no signal. Output CM error is the mean of outp and outn minus
VDD/2. The core's current excludes the 20 µA of bias inputs and the 31.5 µA DAC stand-ins.

| corner | stage1p (V) | stage1n (V) | outp (V) | outn (V) | CM error (V) | inp (V) | tail (V) | loadgate (V) | I pair (µA) | gm1 (mS) | I stage 2 (µA) | gm2 (mS) | core current (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.705 | 0.699 | 0.574 | 0.524 | -0.051 | 0.628 | 0.346 | 0.546 | 89.8 | 1.61 | 232 | 2.68 | 722 |
| ss_cold | 0.514 | 0.509 | 0.578 | 0.524 | +0.011 | 0.637 | 0.288 | 0.386 | 88.0 | 1.96 | 245 | 3.14 | 740 |
| ss_hot | 0.588 | 0.581 | 0.562 | 0.508 | -0.005 | 0.624 | 0.354 | 0.381 | 89.8 | 1.20 | 222 | 2.16 | 703 |
| ff_cold | 0.851 | 0.846 | 0.605 | 0.560 | -0.078 | 0.653 | 0.374 | 0.722 | 90.4 | 2.06 | 243 | 3.20 | 745 |
| ff_hot | 0.930 | 0.924 | 0.601 | 0.556 | -0.082 | 0.651 | 0.452 | 0.726 | 91.8 | 1.25 | 222 | 2.24 | 712 |

The core draws about 720 µA at tt, more than the 600 µA planned for OTA and CMFB: the tail is
180 µA instead of 140 µA (noise at the hot corners), the sinks carry 240 µA because each output
also takes 15.75 µA through Rf, and the CMFB uses 40 µA of tails plus a 20 µA fold branch.

## Headroom

Worst Vds − Vdsat over outp − outn = +0.4 V and −0.4 V, in mV. Diode-connected devices and the
lower halves of the stacked mirrors (which run in triode by design) are left out.

| corner | worst devices |
| --- | --- |
| tt | main tail 123, CMFB tail 128, sinks 178 |
| ss_cold | CMFB tails 79 and 85, input pair 95, main tail 114 |
| ss_hot | input pair 28, CMFB pair 52, main tail 63 |
| ff_cold | CMFB tail 192, main tail 194, loads 213 |
| ff_hot | loads 41 and 44, main tail 155 |

At ss_cold, where the 50 mV rule applies, every device holds it. The input pair at ss_hot
(28 mV) and the loads at ff_hot (41 mV) do not; see ota-headroom.md.

## Noise breakdown at tt

From the noise bench at 100 kHz (3.91 pA/√Hz in all, |Zt| = 9.82 kΩ), each device's
output noise divided by |Zt|. The DAC stand-ins are noiseless.

| device | input-referred (pA/√Hz) | of which thermal / flicker / induced gate |
| --- | --- | --- |
| input pair, each side | 1.94 | 1.40 / 1.06 / 0.81 |
| fixed loads, each side | 1.30 | 0.94 / 0.79 / 0.43 |
| CM-controlled loads, each side | 1.14 | 0.83 / 0.69 / 0.38 |
| Rf, each of four units | 0.65 | thermal |
| second-stage PMOS, each side | 0.20 | |
| sinks, each side | 0.08 | |
| CMFB, bias and all others | under 0.03 each | |

Without Rf the OTA gives 3.68 pA/√Hz, or about 6.1 nV/√Hz differential at the input with the
noise gain of 6. At ss_hot the total is 5.16 pA/√Hz (OTA about 8.3 nV/√Hz), at ff_hot 5.19.
With the DAC's 1 to 1.5 pA/√Hz added in quadrature the channel should land near 4.0 to 4.2 at tt
and 5.3 to 5.4 at ss_hot. Three mismatch samples at ss_hot gave 5.18 to 5.43 pA/√Hz.

## Closed-loop −3 dB point at ss_hot

At ss_hot, Rf is about 5.6 kΩ, Cf 22 pF (wcs), gm1 1.20 mS and Cc 5.5 pF, so the GBW is about
35 MHz and the loop gain at DC is 28 (from the loop bench). The RfCf pole is at 1.29 MHz. At
1.13 MHz, Zf = 5.6 kΩ/(1 + j0.875) and the half-circuit source is 1 kΩ in parallel with 44 pF,
which gives β = 0.187 at +19°. The amplifier gives 30.7 at −90°, and the output pole takes
another 3°, so T = 5.7 at −73° and T/(1 + T) = 0.942 (−0.52 dB). RfCf costs −2.47 dB, which
makes −2.99 dB against DC. At 100 kHz the closed loop already loses 0.30 dB (T is about 25 at
−26°), so the point at 1.13 MHz is −2.7 dB against 100 kHz, and the hand estimate of the −3 dB
point is about 1.18 MHz. The ac bench gives 1.127 MHz, which the input pair's capacitance and
the second pole account for.

## Power-down

With en low every gate line is at its off rail: biasgate and the CMFB's fold node at vss,
loadbias, loadgate and the CMFB's PMOS gates at vdd, both first-stage outputs at vdd, the
outputs pulled to vss by small NMOS switches, the start-up request held at vss and the VDD/2
divider open at its foot. The core then draws only leakage (the supply current is the 51.5 µA
of bench sources at tt, and 4 µA more at ff_hot). Every start therefore begins with the outputs
at 0 V and the inputs at the DAC current times Rf, near 90 mV, which the start-up path handles
(ota-startup.md).
