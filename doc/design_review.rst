Design review
=============

The plan was reviewed twice before and during the first cut, by readers who had only the
specification and the plan. The first review (R1 to R13) worked cases by hand from the kit's model
files. The second (S1 to S3) did the same on the revised plan, and its cases were then simulated here
on the first-cut transistors. Every finding below held for the plan unless its row says otherwise.
The landed first cut was then read and run, with variants such as a ten times stronger column
follower, and its findings carry the letter C. A reading of the plan for the drawn core, the model and
the faults followed; its findings carry the letter P. The landed design was then run with frames its
benches did not have, an overload and a zero frame after a full-scale one, and those findings carry the
letter D. The landing of reset recovery was then run from a fresh clone and in trial copies that scaled
Cs and the transient step, and one reader worked a smaller Cs through the rest of the design; those
findings carry the letter K. The plan for gain 8 and the drawn capacitor array was read with the reset
recovery plan, and its findings on the gain-8 ratio carry the letter N; N2 concerns the top cell
before the array is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - high
     - A lower load resistor in reset than in amplify stores the offset at one core gain and reads it
       at another, so the output mirror and sink mismatch reaches the input undivided by the gain.
     - The first cut held the RL through reset and amplify. Since C1, gain-4 reset runs on the gain-1
       RL, which gain 1 uses throughout, so the term reaches offset_g4 only; it took offset_g4 from
       0.60 to 0.69 mV on the schematic.
     - offset_g1 and offset_g4 (30 seeds at tt); stab_reset prints both range states.
   * - R2
     - high
     - cmc has no DC path in either phase and x none in amplify, so an ac or noise operating point
       lands near a rail or fails.
     - Static phases give x a 1 GOhm noiseless path to its opposite output and cmc one to the level
       the refresh leaves on the sense capacitors. Each static run starts from nodesets taken from a
       transient with the clock running, and its operating point is compared with that transient.
     - Rows op_check_g1, op_check_g4, op_check_reset, op_check_cm and op_check_noise (10 mV) at
       every corner.
   * - R3
     - high
     - A column stepped on the clk edge moves before the reset switch opens, and the output comes out
       short.
     - Column steps start 5 ns after clk falls. The clocking bench fails a clk-to-reset-open delay
       over 2.5 ns.
     - clocking row; the one-off runs with the step on the edge and after the guard are in the
       design notes.
   * - R4
     - high
     - A 1 V single-sided falling step at gain 1 drops the OTA input common mode by about 0.24 V and
       squeezes a cascoded tail at ss_3v0_0c.
     - Low-voltage cascode tail with a bias that keeps the unit device at about Vdsat + 0.12 V. The
       cascode itself falls below Vdsat + 0.1 V during the step, which the design notes record.
     - settle_g1 and settle_g4 print tail_vds_min_v and cascode_vds_min_v at every corner.
   * - R5
     - medium
     - With the stimulus set at the follower gates the pins move about 16% less than intended.
     - Inputs are measured at the pins and gate steps are scaled by 1/0.84.
     - frame prints step0_mv to step3_mv; settle and gain print the pin step.
   * - R6
     - medium
     - Node c is an AC ground for the difference, so each drain sees RL, not RL/2, and the internal
       pole is half the first estimate.
     - Sizing used RA = RL in parallel with the device resistances.
     - stab_g1 and stab_g4 print pole_a1_mhz at every corner.
   * - R7
     - medium
     - A 1 V differential step is 0.5 V a side, so the falling side slews 0.5 V on its sink current.
     - Swing, slew and headroom restated; sinks carry 60 uA each.
     - settle_g1 at ss_3v0_85c; frame at ss_3v0_0c.
   * - R8
     - medium
     - A range latch transparent in reset lets a late range edge reach the Cf switches after the
       sampling instant.
     - Master latch open in amplify, slave in reset. The Cf group switches change only while the
       reset switch shorts x to the output, so an overlap of the two group switches joins nodes that
       are already joined.
     - clocking bench sweeps range edges over +-2 ns around both clk edges at every corner.
   * - R9
     - medium
     - At 3.6 V every off logic device sees 3.6 V, above the 3.3 V that the kit's model states.
     - The frame bench prints, from the same runs, the largest voltage across any two terminals of an
       analog device. The switch gates are driven rail to rail by the logic, so the figure exceeds
       3.3 V at 3.6 V; this stays open.
     - Row device_voltage (frame.device_max_v) at every corner.
   * - R10
     - medium
     - A 200 kOhm vcm divider with 10 pF of decoupling and a slow CMFB charge ratio misses the
       start-up row.
     - 2.2 pF of vcm decoupling split between the rails, so vcm follows vdd/2 during the ramp, and
       refresh capacitors equal to the sense pair, so the CMFB error halves each frame.
     - startup and startup_slow at every corner.
   * - R11
     - medium
     - Last-exit settling time jumps by half a ringing period as a peak crosses the 1 mV band, so a
       10% model comparison could rest on chance.
     - The loops sit well above 65 degrees in amplify.
     - settle_g4 with the ADC capacitor at +-3%, run once and recorded in the design notes; the
       model bench is not built yet.
   * - R12
     - medium
     - About 105 transients at 20 CPU-seconds per simulated microsecond exceed the CI target.
     - One power-up frame and one pre-roll frame before each measured frame, one frame per offset
       sample, 2 us start-up ramp.
     - Cost table in the README.
   * - R13
     - medium
     - Column, slew and linear settling added give 286 ns at ss_3v0_85c, so only a simulation shows
       whether the 250 ns row holds.
     - Settling is judged by a time-domain run with the whole column source.
     - settle_g1 and settle_g4 at ss_3v0_85c; the gain-4 RL sweep is in the design notes.
   * - S1
     - high
     - With the supply rising slowly and every node discharged, both outputs stay near ground: the
       pair is off, the loads carry nothing and the CMFB can only turn the sinks off.
     - A start-up circuit in the OTA pulls the output-mirror gates down until either output passes
       about 1.2 V. The start-up benches start from a discharged circuit and fail unless the final
       output common mode is within 50 mV of vdd/2.
     - startup (2 us ramp) and the project's row startup_slow (10 us ramp) at every corner.
   * - S2
     - medium
     - A range change made on the rising clk edge races the master latch, so neighbouring columns
       can use different gains in one frame.
     - A two-inverter delay on the range input moves the capture point 1.25 to 2.15 ns before the
       edge. The datasheet gives a setup time of 3.5 ns and a hold time of 0 ns around the rising
       clk edge.
     - The clocking bench applies changes at both limits and counts a change landing in the wrong
       frame.
   * - S3
     - medium
     - An ADC opens its sampling switch during reset, and the unloaded reset loop at gain 4 then
       crosses over near the internal pole: 38 degrees at tt on the first cut.
     - A 500 fF capacitor switched across the outputs in reset adds 1 pF a side to the differential
       load of the reset loop only; it is 1 pF since C1 and C2.
     - stab_reset prints both ranges with the ADC switch on and off; the project's row
       function_adc_open runs the frame bench with the ADC switch open in every reset phase.
   * - C1
     - high
     - pm_reset is 51.0 deg at ff_3v6_0c (gain 4, ADC switch open), 47.3 deg there with wcs passives,
       and 47.9 deg with 20 fF more on each of a1 and a2, which the drawn mirror gate lines and RL
       bodies add, so extraction would leave the reset loop at its 45 deg limit.
     - Gain-4 reset runs on the gain-1 RL: rlhigh, the nor of g4b and ph2b, put the full RL in place
       in gain-4 amplify only. Its offset cost (R1) is 0.60 to 0.69 mV on offset_g4 on the schematic.
       With gain 8 every range resets on the gain-1 RL: rl4, the nor of g1 and ph2b, and rl8, the nor
       of g8b and ph2b, put the upper segments in place in amplify only.
       The reset load across the outputs is 1 pF, since the larger pair of C2 raised the reset
       crossover. Sized with 30 fF on a1 and a2 before drawing; a1 and a2 are short metal3 risers.
     - pm_reset on the extracted core at every corner (66.1 deg at ff_3v6_0c, the worst CI corner),
       and at the crossings (design notes).
   * - C2
     - medium
     - offset_g1 is 2.69 mV from 30 samples against 3 mV; a 30-sample sigma has a standard error of
       about 13%, so another seed set can fail it.
     - Shares by device group were run with mm_ok=0 outside each group (table in the design notes):
       the pair and the loads lead, then the sinks and the output mirrors. The pair went to 80/1 um and
       the loads and mirrors to l = 0.6 um.
     - offset_g1 in CI (30 samples at tt_3v3_27c); 100-sample runs of the first cut and of this tree
       in the design notes.
   * - C3
     - medium
     - With a ten times stronger column follower (W 20 um, 200 uA) settle_g1 and settle_g4 fall from
       153 and 128 ns to 54 and 73 ns at tt_3v3_27c, and from 180 and 164 ns to 58 and 93 ns at
       ss_3v0_85c, so the settling rows mostly measure the column and a slower stage would hide
       behind it.
     - The project's rows stage_settle_g1 and stage_settle_g4 (100 ns) run the same benches with
       column_scale=10, a parameter of the fixture that scales the follower, its sink and its current
       together and keeps the pin level. The model comparison with that column is not built yet.
     - stage_settle_g1 and stage_settle_g4 at every corner on the extracted core.
   * - C4
     - medium
     - pm_g4 is 99 to 106 deg and, with the strong column, gain 4 settles 60% slower than gain 1 (93
       against 58 ns at ss_3v0_85c): the reset loop held the gain-4 RL back.
     - With C1 the gain-4 segment no longer enters the reset loop. It was swept from 19 to 100 um on
       the extracted core with the segment length as a parameter of layout/ota_core.py, and is 45 um,
       near the fastest stage settling, with pm_g4 above 80 deg at ff_3v6_0c.
     - stage_settle_g4, pm_g4 and pm_reset at every corner; the sweep in the design notes.
   * - C5
     - low
     - device_voltage holds gates too to the 3.3 V that the kit's hv MOS model header gives as the
       maximum drain-source voltage of its fit, while the specification runs every device at up to
       3.6 V and the kit's I/O library is characterised at 3.6 V.
     - The frame bench prints the largest drain-source voltage and the largest gate voltage of an
       analog MOS apart, each with its device, over the frames after power-up. The kit's figures and
       the analysis are in the design notes. The row keeps its limit and stays pending, out of reach
       after three attempts in the circuit (design notes, Device voltages; signoff/records/).
     - frame bench at every corner with the ADC switch closed and open in reset (device_max_v,
       device_vds_max_v, device_gate_max_v).
   * - P1
     - high
     - Raising the gain-4 RL until pm_reset reads 50 deg on the schematic leaves about 47 deg once
       drawing adds 20 fF at a1 and a2, and about 43 deg at ff with wcs passives; crossings run on the
       schematic would not see it.
     - Sized with 30 fF on a1 and a2; the gain-4 segment was set on the extracted core with the
       segment lengths as layout parameters; the crossings were run on the extracted core.
     - pm_reset on the extracted core at every corner; the crossings in the design notes.
   * - P2
     - medium
     - With a gain-1 RL in gain-4 reset, the reset loop keeps about 58 deg at ff without its reset
       load, so a fault that leaves the reset-load switch open is never caught.
     - The second circuit fault is chosen for the reset design that is built: the RL select driven by
       g4 alone (both inputs of its nor2 on g4b), a one-wire slip that puts gain-4 reset back on the
       full RL. ``signoff sim`` of stab_reset on a patched copy gave pm_reset 32.1 deg at ff_3v6_0c
       against 66.0 deg clean, 37.7 deg at tt_3v3_27c and 41.9 deg at ss_3v0_0c; at ss_3v0_85c it is
       48.9 deg and the row is met there. The reset RL state is for gain 4 only: gain 1 keeps one RL
       through reset and amplify, since a reset state of its own would bring the output mirror and
       sink mismatch to offset_g1 undivided, which the plan's review put at about double the figure
       (not simulated here).
     - fault_circuit in ``signoff run``; offset_g1 and offset_g4 (30 seeds at tt_3v3_27c).
   * - P3
     - medium
     - Once the core is drawn, a fault patched into the schematic alone fails LVS and one patched into
       the layout script alone keeps the clean GDS; benches that probe inner ota nets fail under a
       layout fault unless those nets are labelled.
     - Every inner net that a bench reads is labelled in the top cell of the core. The layout fault
       patches layout/ota_core.py and its build step remakes the GDS in the copy. fault_output_mirror
       patches spice/ota.sp and layout/ota_core.py alike and remakes the GDS; the patched core passes
       signoff/ota.toml (DRC, LVS, dc_gain), and stage_settle_g1 catches it (136 to 170 ns against
       43 to 49 ns clean, ``signoff sim`` on a patched copy at the four CI corners).
     - The fault substrate_tie_left_out in signoff/ota.toml and fault_output_mirror in
       signoff/keacolumnamp.toml; the benches' probes of t1, tail, a1, a2 and the stress nets run on
       the extracted core.
   * - P4
     - medium
     - A model with a constant open-loop gain gives zero nonlinearity by construction, so a linearity
       figure from it says nothing.
     - The model's open-loop gain is a polynomial of the output difference, fitted at each corner to a
       DC sweep of the extracted core in each RL state, and ``make linearity`` runs a 9-level sweep
       through the transistors beside the model's 64 levels. On tree 06f1434 at tt_3v3_27c the largest
       deviation from the best straight line was 0.017 mV (model) against 0.009 mV (transistors) in
       gain 1 and 0.037 mV against 0.054 mV in gain 4, all under 0.006% of the 1 V full scale. The
       model agrees within a factor of two at that level but does not follow the transistors' curvature
       there; the datasheet gives both.
     - ``make linearity`` (outside CI); the model bench prints the fitted DC gain of each RL state at
       every corner.
   * - D1
     - high
     - After a gain-4 frame of four times full scale (one pin falls 1 V and the outputs reach the
       rails), the next +250 mV frame comes out short by 39 mV at tt_3v3_27c, 74 mV at ss_3v0_85c,
       25 mV at ff_3v6_0c and 24 mV at ss_3v0_0c. The outputs take about 80 ns of the 100 ns reset
       phase to slew back, the virtual grounds pull the column lines through Cs meanwhile, and the
       pins are still 8 to 16 mV off when the reset switch opens. Found with plain decks built on
       benches/fixture.inc and benches/preset.inc, run with ``signoff sim`` on tree d093bd6 with the
       ota core extracted.
     - An equalizing switch across outp and outn, a transmission gate whose gate swings rail to rail
       like the other switches, closed in the first part of the reset phase by a pulse that the
       non-overlap generator makes. In the same decks an ideal 20 ns pulse on a transmission gate of
       a 4 um NMOS and an 8 um PMOS (wn=4u, wp=8u) left 1.3 mV. Built as an 8/16 um gate with a
       pulse of 6 to 12 ns over the corners (xequalize, spice/noc.sp); recovery_g4 then reads 0.07
       to 0.63 mV at the other three corners and 3.05 mV at ss_3v0_85c, where the specification's
       column follower alone is still 0.67 mV from its level at the sampling instant after its 1 V
       return (2.7 mV at the output). The row stays out of reach there with three recorded attempts.
     - recovery_g4 at every CI corner with the ota core extracted, with the saturating step on each
       side; the clocking row, which counts an equalizing pulse that is too narrow or still high when
       the reset switch opens.
   * - D2
     - medium
     - A zero frame after a full-scale gain-1 frame carries 1.65 mV of output at ss_3v0_85c, and
       0.3 mV at gain 4, by the mechanism of D1, in the same runs.
     - The equalizing switch of D1. In the same decks the ideal 20 ns pulse left 0.81 mV. As built,
       memory_g1 reads 0.89 mV at ss_3v0_85c and 0.14 mV or less elsewhere; memory_g4 reads 1.11 mV
       at ss_3v0_85c, where the column alone leaves 1.2 mV at the output after its 250 mV return, and
       0.22 mV or less elsewhere, so it stays out of reach there with the attempts of D1. The rows'
       benches, with pixel-like single-sided steps, read 2.69 mV at gain 4 before the fix.
     - memory_g1 and memory_g4 at every CI corner with the ota core extracted; the clocking row, as
       for D1.
   * - K1
     - high
     - At ss_3v0_85c the column line carries its own 1 pF and Cs = 1 pF, and its follower settles with
       a tail of about 18 ns: settle_g1 read 174.8 ns against the 150 ns stretch, and recovery_g4 and
       memory_g4 3.05 and 1.11 mV against 2 and 1 mV, although a ten times stronger column gave 0.12
       and 0.001 mV. Half of the column's load is the stage's own Cs.
     - The unit capacitor is chosen for the column as well as for noise and the gain-8 ratio, by a
       sweep of six units from 63.6 to 126.5 fF on the extracted core (design notes, Input
       capacitance). The unit is now 75.3 fF (Cs 602 fF): recovery_g4 and memory_g4 read 0.48 and
       0.18 mV at ss_3v0_85c and gate, and settle_g1 143.6 ns.
     - make capacitance; recovery_g4, memory_g1 and memory_g4 at every CI corner.
   * - K2
     - high
     - Every transient deck ran ``tran 0.2n T``, which caps ngspice's step at 0.2 ns where nothing
       moves. A whole run took 2.43 million transient time points on tree d72b764, and CI 25 to 45
       minutes on 8 cores.
     - A maximum step for each deck from a step study against a 0.1 ns run (design notes, Transient
       step), and one run of the frame deck for the frame and device-voltage rows. The cost of each
       bench is counted in time points and iterations from ngspice's rusage (measure.cost).
     - The step table in the design notes; the cost table in the README, printed by make signoff.
   * - K3
     - high
     - The noise bench carried the reset-phase noise at x to the output by Cs/Cf, 4, but the charge
       frozen at x is Cs plus everything else at x (the pair, switches and wiring) times that noise.
       With about 0.3 pF more at x the row read low, 150 uV where about 178 uV was due.
     - The ratio from x to the output is measured in the circuit at each corner: a transient of the
       noise deck with a known differential current at the mirror nodes a1 and a2 in two reset
       phases (design notes, Reset-phase noise). With the 126.5 fF unit it read 4.81 to 5.06, Cx
       about 240 fF, and noise_g4 171 uV at ff_3v6_0c, its worst corner.
     - noise_g4 at every corner; tests/test_noise.py with a transient of known ratio.
   * - K4
     - high
     - At gain 8 Cf is one unit, so each fF from x to its own feedback output moves the gain by
       100/Cu %; coupling to both outputs cancels in the differential gain, so a check with 1 fF to
       each output shows nothing.
     - The sweep writes the one-sided allowance, what is left of 1% after twice the gain-4 error, beside
       an estimate for the drawn array (the off switches from the kit's models, about 0, and 0.2 fF for
       the link from x to the core), and the unit keeps the allowance at twice the estimate: 0.58 fF
       at ff_3v6_0c with the 75.3 fF unit. The check of the gain-8 range is one-sided.
     - make capacitance (measure.capacitance, benches/switch_coupling.sp); the one-sided run of the
       gain-8 range and gain_error_g8 when the array is drawn.
   * - K5
     - medium
     - In reset each output carries Cs in series with the column line and the floating reset load
       gives the common-mode loop nothing; a smaller Cs lightens that loop's load most with the ADC
       switch open, a state stab_cm did not run.
     - stab_cm runs the reset phase with the ADC switch open in both ranges (g1_reset_open,
       g4_reset_open). Its crossover rises to about 100 MHz and the margin stays above 90 deg.
     - pm_cm and op_check_cm at every corner, op_check_cm_hot.
   * - N2
     - medium
     - At gain 8 Cf is one 75.3 fF unit, so each fF between a virtual ground and its own feedback
       output moves the gain by 1.3%. The top cell stays a schematic whose wire estimates all went
       to vss, while the x lines to the core and to the reset switches run beside the outputs; 30 um
       of Metal2 at 1 um is about 1 fF.
     - The top cell's estimate of each x now includes its coupling to the outputs: 0.2 fF to its own
       feedback output (5 um of Metal2 at 1 um where x enters the core) and 0.05 fF to the other,
       beyond the other x line. It costs gain 8 about 0.2%: gain_error_g8 reads 0.28 to 0.31% at the
       CI corners with it. A run with 1 fF more from each x to its own feedback output only gave
       1.60 and 1.62% at tt_3v3_27c and ss_3v0_85c, 1.30% a fF, so about 0.5 fF more is left to the
       drawn array (design notes, Gain 8).
     - gain_error_g8 at every CI corner; the one-sided run in the design notes; gain_error_g8 and the
       array's ratio row once the array is drawn.
