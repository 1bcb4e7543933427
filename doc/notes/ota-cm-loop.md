# OTA common-mode loop

The CM loop runs from the output sense through the CMFB pair, the fold mirrors and the load-gate
diode to the controlled load fingers, and through both stages back to the outputs. Its dominant
pole is the Miller pole, and its worst other pole is the load-gate node, where the diode's gm
drives the gates of eight L = 4 µm load fingers and its own two.

## Load-gate pole

With every load finger under the CM loop, that node held about 5 pF against 90 µS, a pole near
3 MHz, below the CM crossover. Splitting the loads into fixed fingers on a bias line and
controlled fingers on the loop's line cut the node's capacitance. With one controlled finger in
seven the loop had 58° at tt but no authority at start-up (ota-startup.md); four in nine is the
compromise. The CMFB's degeneration resistor between split tails then sets the crossover without
a DC drop: 17 kΩ gave 39° at ff_cold and 37 kΩ gave 50 to 65° at every corner (loop bench). A
capacitor across the resistor later added a lead, which let it drop to 25 kΩ (cmfb-accuracy.md).

## CMFB pair out of saturation at ss_hot

The first CMFB drained its pair straight into the load-gate diode. At ss_hot that diode sits
0.71 V below vdd, and the pair's source sat at the sensed CM less one Vgs, so the pair ran at
Vds = 0.09 V against Vdsat = 0.18 V (operating-point deck, ss_hot). Its gain collapsed, the output
CM rose by 61 mV, and that lifted the inputs and pushed the input pair into triode as well. The
pair now drains into short PMOS diodes at L = 1 µm, and the error current is folded onto the
load-gate diode by stacked NMOS mirrors; the pair keeps 52 mV or more at every corner.

## CM accuracy

The loop's DC gain is set by the same degeneration that keeps its phase margin, so the output CM
error is the load imbalance over the loop's transconductance. With 37 kΩ that was about 45 mV per
µA of imbalance and left the output CM -82 to +11 mV from vdd/2 over the corners. Every NMOS
mirror in the balance (tail, fixed-load reference, CMFB tails, fold) is built from stacked units,
an upper device over a narrower lower device, whose diode is the same unit. cmfb-accuracy.md
describes how the error was brought to -30 to +23 mV and its mismatch sigma to about 11 mV.
