Design review
=============

The plan was reviewed before design work against the specification alone, and again later
by a second reading of the plan (findings 1 to 9). The first cut was reviewed by reading its
netlists and by short single-corner runs (10 to 14). The changes that followed were reviewed
by reading, against the specification and the revised plan alone, with hand arithmetic and no
simulation (15 to 18). The finished channel was reviewed by reading and single-corner runs
(19), and the plan for drawing the remaining blocks and the channel as one cell by reading and
hand arithmetic (21 to 23; 20 and 24 concern the I/Q pair, which is not built yet). The
channel as drawn was reviewed by reading its views and by short runs: single-corner decks of the
extracted channel, the stock flow's OpenROAD and stream-out steps on a trial placement, and the
kit's antenna deck (25 to 27). Each finding below is kept with the run that now covers it.
Severity is fatal (the channel misses a row outright), serious (a row is at risk or a check
would mislead) or minor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Bandwidth at ss_hot: Rf 5.61 kOhm and Cf 23 pF put the RfCf pole at 1.23 MHz, and a
       loop GBW near 20 MHz costs another 0.8 to 0.95 dB at 1 MHz, so the -3 dB point lands at
       0.96 to 1.0 MHz.
     - fatal
     - Bandwidth budgeted from the closed loop, Zt = 2Zf T/(1+T). Cf of 20 pF, input pair
       near 1.3 mS, loop GBW of at least 29 MHz at ss_hot.
     - ``bandwidth`` row (bench ``ac``) at every corner; hand calculation of the closed-loop
       -3 dB point in doc/notes/ota-operating-points.md.
   * - 2
     - The first stage's common mode is undefined: with the CMFB on the second-stage sinks, a
       1% mismatch between tail and loads moves the first-stage output by about 0.27 V.
     - fatal
     - The CMFB drives the first-stage PMOS loads, so one CM loop runs through both stages;
       the second-stage sinks are plain mirrors.
     - ``cm_phase_margin`` row (bench ``loop``), ``startup`` row, and the operating-point table
       of both stage outputs at every corner in doc/notes/ota-operating-points.md.
   * - 3
     - OTA noise misses its budget with an input pair of 0.85 mS: 4.7 pA/rtHz at tt and
       5.5 pA/rtHz at ss_hot.
     - serious
     - Input pair near 1.3 mS, loads at gm/ID of 6 or less, a large-area input pair for the
       kit's strong NMOS flicker.
     - ``noise`` row at every corner and ``noise_stretch`` at tt (bench ``noise``); per-device
       noise breakdown in doc/notes/ota-operating-points.md.
   * - 4
     - A cascoded DAC needs about 0.53 V at 1.08 V, where only 0.45 V lies between vdd and the
       virtual grounds.
     - serious
     - Long-channel PMOS units near gm/ID 9 with no cascode.
     - Bench ``dac_dc`` at ss_cold and ss_hot (codes 0, 21 and 63 against input voltage,
       saturation margins), recorded in doc/notes/dac-sizing.md.
   * - 5
     - Standard-cell inverters between the logic and the channel flip the code and cal_en, so
       the search ends at code 0 with about +207 mV.
     - serious
     - Two inverting stages on every line, and true polarity at the channel's ports.
     - Bench ``channel`` at every corner (``calibration_residual``, ``calibration_time``),
       which prints ``final_code`` beside ``expected_code``.
   * - 6
     - One code step is 5.45 to 5.61 mV at the slow corners, above the 5 mV agreement limit,
       so a model and transistors that part by one code fail ``model_agreement``.
     - serious
     - The model takes the closed-loop step response and the comparator's trip point measured
       with the channel's own clock and strobe timing; the agreement bench prints both codes.
     - ``model_agreement`` row (bench ``agreement``, 3 samples at ss_cold and ss_hot), which
       prints model_code and transistor_code beside delta_mv; the model's step response and
       trip point come from benches/step.sp and benches/trip.sp of the same sample.
   * - 7
     - Mismatch draws follow instance order, so a transient that expands the drivers first
       gives every channel device another draw than the short benches.
     - serious
     - Every deck instantiates the channel first and its drivers after it.
     - Bench ``agreement`` compares the drawn threshold shift of an early and a late device
       (the bias block's first device, the comparator input xmin1) in precal, step, trip and
       the full calibration transient, and fails the run when any differs.
   * - 8
     - DAC DNL at the mid-scale carry is under 0.5 LSB only at 2.1 sigma with 3% units.
     - minor
     - Unit sigma of 1.5% or less by sizing.
     - Each bit's output step inside the channel (benches/precal.sp, run by ``cal_yield``)
       and the project row ``dac_carry_dnl`` over 40 samples at ss_cold and ss_hot.
   * - 9
     - The output common mode has a second stable state at ground: outputs at 0 V put the
       inputs near 90 mV, the input pair is off, the CMFB turns the loads off and nothing pulls
       the first-stage outputs down. A startup row measured against the final value passes
       in that state.
     - fatal
     - A start-up pull-down on the first-stage outputs, active while the sensed output CM is
       low.
     - Bench ``startup`` runs from power-down, from outputs held at 0 V and from outputs held
       at vdd, and the project's own row ``startup_common_mode`` fails unless the output CM
       ends near vdd/2.
   * - 10
     - The output CM stood 51 mV (tt) to 81 mV (ff) below vdd/2 and spread by a sigma of 25 to
       32 mV under mismatch: eight samples of the startup bench at ff_cold gave up to 137 mV.
       The CMFB's 37 kOhm degeneration cut its error amplifier to about 24 uS, and the fold
       mirrors changed their ratio with vdd.
     - serious
     - The fold mirrors and the CMFB tails got longer lower halves, the fixed-load reference four
       units, and a 2.9 pF lead capacitor across a shorter degeneration resistor (25 kOhm) set
       the CM crossover, for 1.5 times the loop gain at 63 deg or more. The resistor was not
       removed outright: at a fixed crossover the error is the load imbalance over the loop's
       transconductance whatever sits between pair and load, and an undegenerated pair with a
       1:10 fold saturated at ff_hot (doc/notes/cmfb-accuracy.md).
     - Project rows ``startup_common_mode_mismatch`` (40 samples at ff_cold and ss_hot) and
       ``startup_mismatch`` (40 samples at ss_hot); ``cm_phase_margin`` at every corner.
   * - 11
     - Noise failed at DAC codes the search can reach: at code 56 the noise bench gave
       6.27 pA/rtHz at ff_hot and 6.22 at ss_hot, because the gate line's noise grows with the
       code's distance from mid-scale.
     - serious
     - An RC low-pass (1 MOhm rppd, 20 pF cap_cmim) on the unit gate line, bypassed while en is
       low, through start-up and during the search (doc/notes/dac-gate-line-noise.md).
     - Project row ``noise_end_codes`` (codes 0 and 63, every corner); bench ``dac_bypass`` for
       the charge that the bypass leaves behind.
   * - 12
     - The loop bench broke the loop at a node inside the core, which the extracted core does not
       have, so the stability rows could not run on the drawn core.
     - serious
     - The core has separate pins for the OTA outputs (outp, outn) and the feedback and sense side
       (fbp, fbn), joined in cells/channel.spice; the loop bench breaks between them.
     - ``phase_margin`` and ``cm_phase_margin`` at every corner on the extracted core.
   * - 13
     - A fixed nodeset sent mismatch samples of the small-signal benches astray ("timestep too
       small" on samples 5 and 7 at ss_cold).
     - serious
     - ``.option rshunt=1e14`` keeps the matrix regular on every sample, and the nodeset names
       the core's pins only.
     - Every sampled bench converging on its 40 samples at ss_cold and ss_hot in CI.
   * - 14
     - Short benches drew other mismatch than the channel: the comparator pair's threshold
       difference for seed 1 at tt was -4.16 mV alone and -0.45 mV inside the channel.
     - serious
     - Every short bench whose figure feeds the model instantiates the channel first and prints
       the threshold of an early and a late device.
     - ``cal_yield`` at ss_cold and ss_hot with 40 samples runs precal, step and trip with the
       channel first in each, and fails a sample whose three decks print different shifts.
   * - 15
     - A bypass driven by cal_en alone leaves the DAC's gate line charging through the filter
       between en and the first trial (2 to 3 us), so early trials see too little DAC current;
       a bypass driven by en alone never opens.
     - serious
     - The bypass is also closed from en until the search begins, by a start switch that cal_en
       clears, and opens only when cal_en falls.
     - Bench ``channel`` at every corner and on three samples at ss_cold and ss_hot
       (``calibration_residual``, ``calibration_time``); bench ``dac_bypass``.
   * - 16
     - With the filter in place a start-up bench at mid-scale would not see the DAC settle.
     - minor
     - The startup bench runs at code 21, where the DAC gives -10.5 uA, about 105 mV at the output,
       so a slow gate line shows in the settling time.
     - ``startup`` row at every corner and ``startup_mismatch``.
   * - 17
     - The centring half step must be in the model too: if the comparator's trip point is taken
       as a source current it already holds the half step, if as an output voltage it does not,
       and a model that counts it wrongly parts from the transistors on half the samples.
     - serious
     - The model takes the trip point as the measured output at the flip, and the search's
       level at code 32 from the step bench with cal_en high, so the half step is counted once;
       cal_yield prints the shift as search_shift_mv.
     - ``model_agreement`` row (bench ``agreement``).
   * - 18
     - An undegenerated error amplifier driving the load gates crosses the CM loop near 15 MHz,
       with two integrators in the loop, and fails the 45 deg row.
     - serious
     - The error amplifier keeps a smaller degeneration with a lead capacitor (finding 10).
     - ``cm_phase_margin`` at every corner.
   * - 19
     - A short en-low pulse restarts the analog blocks but not the search: en low from 3.6 to
       3.9 us at tt, between two rising clk edges, ends the search on code 32 with 51.6 mV,
       and done still rises.
     - serious
     - en low clears orit_cal's synchroniser and search asynchronously, and the clear is
       released through the synchroniser, so any en-low pulse aborts the search and a full
       search follows the next rise (doc/notes/enable-glitch.md).
     - Icarus bench cases with 1, 300 and 800 ns pulses during the search and after done
       (``logic_bench``); ``enable_glitch_time`` and ``enable_glitch_residual`` (bench
       ``glitch``, a 0.3 us pulse in the search) at every corner.
   * - 21
     - The flat channel removes the loop-break point: a channel that joins the core's OTA
       outputs and feedback pins inside merges each pair into one net once it is extracted
       flat, and the loop bench, which instantiated the blocks apart, cannot run on a
       configuration that lists only the channel; the DAC-alone benches likewise.
     - serious
     - The channel's subcircuit and its drawn cell bring outp and outn (the OTA's outputs) and
       fbp and fbn (the feedback side) out as separate pins, joined by the benches; the loop
       bench instantiates the channel and breaks the loop between them. dac_dc and dac_bypass
       moved to the DAC's own configuration, which lists the DAC and the bias block.
     - ``phase_margin`` and ``cm_phase_margin`` (bench ``loop``) on the channel's flat
       extraction at every corner; ``dac_compliance`` and ``dac_bypass_error`` in
       signoff/dac.toml.
   * - 22
     - Device probes break once the bias block, DAC and comparator are drawn: the same-draw
       check reads ``@n.xdut.xbias.xmeninvn`` and ``@n.xdut.xcomparator.xmin1``, dac_dc the
       units' vdss and noise_codes the filter resistor's noise, all renamed by the extraction.
     - serious
     - The command benches add the same-draw probes to each deck they compose, finding the
       early and late devices in the netlist by their nets (benches/lib/compose.py); dac_dc
       prints no device parameter, and noise_codes checks the noise of a resistor of the
       filter's geometry on its own. The headroom and noise-breakdown benches list devices
       from the netlist as well.
     - Every sampled bench giving all its values with all four blocks extracted
       (``cal_yield``, ``agreement``); tests/test_compose.py.
   * - 23
     - The planted circuit faults stop reaching what is simulated: the DAC and comparator
       patches edited cells/dac.spice and cells/comparator.spice, which the channel no longer
       simulates once those blocks come from their extractions.
     - serious
     - Both slips now live in the layout scripts, where LVS does not see them: bit 5's units
       drawn 1.19 um wide instead of 1.2 um, and the comparator's xn strap drawn the long way
       round. The comparator's moves the trip point that the model takes.
     - faults check: ``dac_carry_dnl_systematic`` (signoff/dac.toml), ``residual_model``
       and ``comparator_trip_offset`` (signoff/orit.toml and signoff/comparator.toml).
   * - 25
     - The channel's GDS lands away from its LEF at stream-out: drawn about a centre origin,
       with ``ORIGIN 227 324`` and a bare ``FOREIGN`` in the LEF, the flow's def2stream puts
       every pin label 227 um left of and 324 um below its LEF pin. The supply pins were 2 um
       boxes on Metal1 and Metal2 under an obstruction of the whole cell, and the integration
       note gave no power hook-up.
     - fatal
     - The cell is moved whole to its lower-left corner, and the LEF says ``ORIGIN 0 0`` and
       ``FOREIGN channel 0 0``; layout/lef.py refuses any other corner. vdd and vss are
       TopMetal1 straps along both side edges over the rings, with TopMetal2 left open above
       them for the top level's stripes; the integration note gives the pdngen lines, checked
       on a trial placement.
     - tests/test_stream_out.py (the channel at a point off the origin, plain and mirrored,
       through the flow's def2stream, every label inside its LEF pin), which failed on
       commit 11f629d; the ``lef`` and ``rebuilt`` checks of signoff/channel.toml.
   * - 26
     - clk couples into cmp at the edge on which orit_cal samples it: the two ran side by side
       on Metal4 for about 437 um with pins 0.8 um apart (44 fF), and a small inverter drove
       cmp. With 50 ps clock edges, a kit buffer input and 15 fF on cmp, a low cmp rose by
       0.33 to 0.40 of vdd at every corner.
     - serious
     - A vss shield between cmp and clk in the bundle and above the comparator, cmp's pin
       4.8 um above clk's, and an output inverter of four fingers a side. The integration note
       says that cmp is routed apart from clk.
     - ``cmp_bounce`` row (bench ``cmp_bounce``, at most 0.15 of vdd) at every corner;
       ``comparator_trip_offset`` in signoff/comparator.toml.
   * - 27
     - The channel breaks the kit's antenna rules: its antenna deck finds 24 gates over Ant.b
       on the digital inputs (the DAC's code and cal_en inverters, the comparator's clk and
       cal_en, en in the core and the bias block), and the LEF gives no antenna areas.
     - serious
     - A dpantenna at each digital input's pin and on each Metal3 branch that reaches gates
       only through the Metal4 bundle, one in the core on en, all in the schematics;
       ANTENNAGATEAREA and ANTENNADIFFAREA on every signal pin of the LEF. The kit's dantenna
       was dropped because its model stalls ngspice at sharp clock edges.
     - ``antenna_violations`` row (bench ``antenna``, the kit's deck on the core, DAC,
       comparator, bias block and channel, at most 0); tests/test_antenna.py for its report
       reader; LVS of signoff/channel.toml and signoff/core.toml.

The review of the changes also worked these cases through and found them holding: the loop
break at the split core pins opens the Rf and Cf path and the CM sense once each and keeps the
Miller capacitors on the OTA side; one extra 0.5 uA unit into inn lowers the output by half a
step at every corner, because both scale with Rf, and the search then ends half a step nearer
the trip point; the CPU time of CI stays near 4,600 CPU seconds.
That last estimate did not hold once the model was built: the CI run of commit 92f0d68 used
about 300 CPU minutes (38.8 minutes on 8 cores), most of it in the 80 cal_yield samples, the
model fault's rerun of the same 80 samples and the 40-sample start-up runs.
Simulating the core from Magic's extraction with its parallel fingers merged (commit 60cdd30)
brought the CI run to about 106 CPU minutes, 14.4 minutes on 8 cores.
