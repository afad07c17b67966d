Design notes
============

Each note gives what failed, its cause and its fix. Figures come from the schematic, simulated with
``signoff sim`` at the corner named.

OTA transconductance
--------------------

The first cut, with RL of 3.9 kOhm in gain 1 and 5.5 kOhm in gain 4, settled at gain 4 with a time
constant of 26 ns (settle_g4 196 ns at tt_3v3_27c). The loop crossed over at about 6 MHz: gm1 was
295 uS and gm5 409 uS, so Gm = gm1 gm5 RA came to 650 uS. RL was raised to 6 kOhm (gain 1) and
11 kOhm (gain 4), which gives 0.85 mS and 1.26 mS with the internal pole at 258 MHz and 168 MHz. settle_g4
fell to 127 ns at tt_3v3_27c.

Start-up lock
-------------

Started from a discharged circuit with a 2 us ramp, the stage stayed with both outputs at 0.45 V:
the pair was off because reset ties its gates to the outputs, and the CMFB had turned the sinks off.
The first start-up circuit pulled node c down, which turned M3 and M4 on and lifted a1 and a2, the
gates of M5 and M6, so the outputs stayed low. The start-up device now pulls a1 and a2 down, and its
detector lets go only once an output passes about 1.2 V, where the pair already conducts. The same run
then starts up in 11 frames at tt_3v3_27c.

Reset loop without the ADC capacitor
------------------------------------

With the ADC sampling switch open in reset, the reset loop at gain 4 had 37.9 degrees at
tt_3v3_27c, crossing over at 117 MHz against an internal pole at 169 MHz. Four times larger CMFB
refresh capacitors, which are shared with the outputs in reset, did not help (40.6 degrees): their
0.5/1 um switches put about 10 kOhm in series, so they are invisible at 100 MHz. A 500 fF capacitor
switched across the outputs in reset through 4/8 um gates (about 400 Ohm) gives 55.2 degrees at
tt_3v3_27c and does not load amplify.

Operating points
----------------

ngspice's operating point fails on the whole stage: gmin and source stepping both fail on the clock
generator's feedback, the range latch and the switched nodes. Its fallback, a transient operating
point, sometimes gave NaN on every node and sometimes left the range latch in the other state (stab_g1
and stab_g4 gave equal figures at ss_3v0_0c). Nodesets on the latch made it worse. Every transient
bench now starts from a discharged circuit (uic) with the supply rising in 20 ns and bench switches
holding the latch, the outputs and cmc until 80 ns and vcm until 480 ns. The ac and noise benches run
that transient first and start their static operating point from its node voltages at 899 ns, and
each compares the two (rows op_check_*).

CMFB convergence
----------------

With refresh capacitors half the size of the sense pair the output common mode closed about 20% of its
error each frame, and the first start-up run took 17 frames to settle within 10 mV. Refresh
capacitors equal to the sense pair halve the error each frame.

vcm during the ramp
-------------------

With its 2.2 pF decoupling to vss alone, vcm lagged vdd/2 by 0.6 V at the end of the 2 us ramp at
ss_3v0_0c and took 3.7 us more to come within 10 mV. The decoupling is now split equally between vdd
and vss, so vcm follows vdd/2 during the ramp.

Bias
----

The first pcasc branch, a PMOS replica at the density of M5 with 26 kOhm, left M5 in triode (-0.04 V
margin, 51 uA). A replica five times longer with 21 kOhm gives M5 about Vsdsat + 0.15 V. A w=4u
l=2.5u sink for that branch drew 5.1 uA, over the budget; l=3u draws 4 uA. The rppd level shift
that sets ncasc is nearly constant over temperature while Vdsat rises when hot, so at the crossing
ff, 85 C, 3.0 V the unit device keeps only 0.08 V above Vdsat. M5 carries about 4% less than three
times M3, since M3 has about 0.9 V across it and M5 about 0.35 V; the CMFB absorbs it.

Tail headroom
-------------

With the pair's sources at 0.4 V, as after a full-scale single-sided step at ss_3v0_0c, the unit
tail device keeps 0.12 V above Vdsat and the tail current stays at 40 uA, but the cascode is 0.08 V
into triode. A cascoded tail needs about 0.55 V to give both devices Vdsat + 0.1 V, so the plan's
rule for every tail device does not hold as written. settle_g1 prints the smallest drain-source
voltage of each tail device.

Clock generator and range latch
-------------------------------

The clock generator's positive feedback through both NAND gates made the starting solution fail at
ff_3v6_0c; a nodeset inside noc holding both phases off fixed it. Without a delay on the range input
the master captured range about 0.3 ns after the rising clk edge, so a change made at the edge raced
the latch; two long-channel inverters move the capture to 1.25 to 2.15 ns before the edge. A 10 ns
step limit stopped the clocking bench on 'timestep too small' at a clk breakpoint at ss_3v0_85c and
ff_3v6_0c; a 5 ns limit runs clean.

Two-bit range latch and group drivers
-------------------------------------

The range code is two pins, range1 range0: 00 gain 1, 01 gain 4, 10 and 11 gain 8. The range latch
holds bit4 (range0 or range1) and bit8 (range1) in two copies of the one-bit master-slave latch, each
bit entering through a nor2 and the two long-channel inverters, and drives g1, g1b, g8 and g8b. Each
Cf group has a driver of its own (spice/groupdrive.sp) that turns the group's use or tie switch on only
once both gates of the other have turned it off, and the rl selects are the nor of g1 or g8b with ph2b.

The clocking bench runs the whole stage through 43 frames from gain 1: the twelve code changes 01 11
10 00 11 01 10 01 00 10 11 00 at the setup limit, 3.5 ns before the rising clk edge, which take every
change between the three ranges, both bits at once among them, and 10 to 11 and back; the same twelve at
the hold limit, on the edge; nine changes from 2 ns before the rising edge to 2 ns after it, and five
across the falling edge. Beside the checks of the one-bit bench, measure.clocking counts:

.. list-table::
   :header-rows: 1

   * - count
     - what it counts
   * - wrong_frames
     - frames whose latch outputs or group switch gates at the end of phase 1, or rl selects in the
       middle of reset or amplify, show another gain than the code at the pins, taken midway between
       the setup and hold limits; frames with a pin edge between the limits are not judged
   * - late_moves
     - lines and frames where a latch output or group drive crosses mid-supply other than within
       10 ns after ph1 rises, or an rl select other than within 10 ns after a ph2b edge
   * - glitches
     - pulses on any of those fourteen lines that leave a rail by 10% of vdd and return to it, and
       swings to the other rail that return within 20 ns
   * - group_overlaps
     - times at which both switches of a group conduct, each judged at its gates: conducting once
       its nmos gate is 10% of vdd above vss or its pmos gate 10% below vdd

It prints the latest move of a latch output or group drive after ph1 rises (latest_move_ns) and the
shortest time from one switch of a group leaving conduction to the other entering it (group_gap_ns).

The first run of the bench after the two range pins (tree 5a12f18, tt_3v3_27c, schematic) stopped in
measure.clocking, which read the one-bit pin range where the deck wrote range0; the script now reads
both pins and every range line.

With 1x sense inverters in the group drivers, the nmos gate of the switch turning on passed 10% of vdd
0.019 ns after the pmos gate of the switch turning off passed 90% (clocking bench at tt_3v3_27c on the
schematic, and 0.020 and 0.017 ns at ff_3v6_0c and ss_3v0_0c in the scratch deck below). The sense
inverter switches as that pmos gate passes mid-supply, and it and the nor2 after it lift the other nmos
gate past 10% before the pmos gate has covered its last 40%, so no overlap was counted but the margin was
less than a drawn wire to the far switch would take. Each sense inverter now has a long channel, nlen 5 um and
plen 2.5 um, which holds the other switch off for 0.52 ns at ff_3v6_0c and 0.99 ns at ss_3v0_85c; nlen
1.5 and 2.5 um gave 0.09 and 0.15 ns at ff_3v6_0c in the scratch deck.

With that change the bench's 5 ns maximum step stopped tt_3v3_27c on 'timestep too small' at 16.009 us,
as the equalizing pulse ends, ngspice naming the master node of bit4. At 4 ns and 2 ns the same deck ran,
and every figure of the two agreed within 0.002 ns. The bench takes 2 ns, as the frame deck does: 37714
time points at tt_3v3_27c on the schematic against 33832 at 4 ns and 32582 at 5 ns before the change.

``signoff sim`` of the clocking bench at the four CI corners on tree 8762f36, with the ota core extracted
and the other blocks as schematics, counted no failure of any kind:

.. list-table::
   :header-rows: 1

   * - corner
     - failures
     - gap_ns
     - reset_open_ns
     - eq_width_ns
     - eq_off_to_open_ns
     - latest_move_ns
     - group_gap_ns
     - time points
     - iterations
     - analysis s
   * - tt_3v3_27c
     - 0
     - 2.02
     - 0.70
     - 8.45
     - 88.6
     - 2.18
     - 0.69
     - 37639
     - 127600
     - 228
   * - ss_3v0_85c
     - 0
     - 2.90
     - 0.94
     - 10.60
     - 85.1
     - 3.16
     - 0.99
     - 35735
     - 120228
     - 207
   * - ss_3v0_0c
     - 0
     - 2.20
     - 0.82
     - 12.08
     - 84.6
     - 2.59
     - 0.78
     - 37075
     - 126013
     - 217
   * - ff_3v6_0c
     - 0
     - 1.57
     - 0.56
     - 6.09
     - 91.6
     - 1.65
     - 0.52
     - 38668
     - 129975
     - 228

On tree 013f6d6, with the 34 um gain-8 segment of main, ff_3v6_0c gave the same figures within 0.001 ns
in 38553 time points. The four runs take 149117 time points, 503816 iterations and 880 analysis seconds
(two runs of this bench at a time on the shared machine), against 78491, 278629 and 337 for the one-bit
bench of 27 frames at 5 ns in the CI run on tree b225f1f: 1.54 times the simulated time (17.2 against
11.2 us) and 1.90 times the time points. The reset switch opens 0.03 to 0.07 ns later than in that run;
the two-bit latch hangs twice the nand2 inputs on ph1 and ph2, which was not run apart.

The capture instant of each bit came from a scratch deck, not committed: the logic of the top cell (noc,
rangelatch, both group drivers and rl selects) with the gate loads that the top cell hangs on its lines
(both capbanks, the cmfb, the reset switches, the reset load and the equalizer with their channels at
fixed levels, the four rl bypass switches and the wire estimates), the clock and the two pins driven as
the benches drive them, run with ngspice on the cells that ``signoff sim`` netlisted from the schematic.
For each change it found by bisection, to 0.05 ns, the latest pin edge before the rising clk edge, both
at their midpoints, that still lands in that frame; on the group drivers' timing the same deck agreed
with the clocking bench within 0.001 ns. Negative figures lie before the edge:

.. list-table::
   :header-rows: 1

   * - code change
     - bit
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
   * - 00 to 01
     - bit4
     - -1.76 ns
     - -2.39 ns
     - -1.85 ns
     - -1.44 ns
   * - 01 to 00
     - bit4
     - -1.57 ns
     - -2.28 ns
     - -1.65 ns
     - -1.22 ns
   * - 01 to 11
     - bit8
     - -1.76 ns
     - -2.39 ns
     - -1.87 ns
     - -1.44 ns
   * - 11 to 01
     - bit8
     - -1.57 ns
     - -2.28 ns
     - -1.65 ns
     - -1.22 ns
   * - 00 to 10
     - bit4
     - -1.71 ns
     - -2.34 ns
     - -1.82 ns
     - -1.38 ns
   * - 00 to 10
     - bit8
     - -1.76 ns
     - -2.42 ns
     - -1.87 ns
     - -1.44 ns
   * - 10 to 00
     - bit4
     - -1.63 ns
     - -2.34 ns
     - -1.71 ns
     - -1.27 ns
   * - 10 to 00
     - bit8
     - -1.57 ns
     - -2.28 ns
     - -1.65 ns
     - -1.22 ns
   * - 00 to 11
     - bit4
     - -1.57 ns
     - -2.20 ns
     - -1.65 ns
     - -1.24 ns
   * - 00 to 11
     - bit8
     - -1.76 ns
     - -2.42 ns
     - -1.87 ns
     - -1.44 ns
   * - 11 to 00
     - bit4
     - -1.68 ns
     - -2.39 ns
     - -1.76 ns
     - -1.35 ns
   * - 11 to 00
     - bit8
     - -1.57 ns
     - -2.28 ns
     - -1.65 ns
     - -1.22 ns

Every change of either bit is taken between 1.22 ns (ff_3v6_0c) and 2.42 ns (ss_3v0_85c) before the
edge, so the setup time of 3.5 ns keeps 1.08 ns and the hold time of 0 ns 1.22 ns at the worst corner,
for both bits: the one-bit latch's figures hold for the two-bit code. The sweep across the rising edge
of the clocking bench agrees: a change 2 ns before the edge waited a frame at ss_3v0_85c only, and one
1.5 ns before it landed at ff_3v6_0c only.

A change that moves both latched bits, 00 to 10 or 11 and back, can split by up to 0.22 ns (00 to 11 at
ss_3v0_85c, bit4 taken from 2.20 ns and bit8 from 2.42 ns before the edge). At every corner a change
inside the split lands for one frame as bit4 set and bit8 clear, gain 4, never as g1 and g8 high
together, and every split lies inside the setup and hold window. bit4 is decoded ahead of the latch, so a change from 01 to 10 or back, which keeps bit4
at 1, drives both inputs of its nor2 at once. The scratch deck stepped such changes in 0.05 ns from
0.4 ns before the capture instant of bit8 to 0.4 ns after it, both directions, at ss_3v0_85c and
ff_3v6_0c, and bit4 was latched high every time: the dip at the nor2 does not pass the long-channel
inverters.

fault_circuit, now the gain-4 rl select on g1 alone, gave pm_reset 32.8 deg at ss_3v0_0c (gain-4 reset
with the ADC switch open, 42.5 deg with it closed) against 63.4 deg clean, in ``signoff sim`` of
stab_reset on a patched copy of tree 8762f36 and on the tree itself, the ota core extracted from each
copy's own ``make gds``: 15488 and 15400 time points, each over the two runs that ``signoff sim`` made
for pm_reset and pm_reset_wcs. fault_logic, the phase-1 gate on vdd, gave 44 failures at tt_3v3_27c on
the clocking bench (43 overlaps and a glitch on g8b) against 0 on the tree, in 33732 time points.

Not run: the crossings, mismatch samples of the latch and the group drivers, and the capture deck on an
extracted layout of either block, which are schematics with estimated wire loads.

Column source follower
----------------------

The settling rows mostly measure the bench's column. On a falling step the specification's follower
(W/L 2/0.5 um) turns off and its 20 uA sink discharges the 1 pF column line and the sampling
capacitors for about 100 ns. The stage settles while the column still moves, so a slower stage would
hide behind it. The settling benches therefore take a parameter of the fixture, column_scale, which
multiplies the follower and sink widths in whole fingers and the column current. The project's rows
stage_settle_g1 and stage_settle_g4 run both benches with column_scale=10 (W 20 um, 200 uA) and hold
the time to 100 ns at every corner. Widths scale with the current, so the pin level before the step
(pin_level_v) is the same with either column, and the pin step (step_mv) differs by under 0.2 mV. The
figures below are from ``signoff sim`` of settle_g1 and settle_g4 on the first-cut schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_g1
     - stage_settle_g1
     - settle_g4
     - stage_settle_g4
     - pin level
   * - tt_3v3_27c
     - 153.0 ns
     - 54.3 ns
     - 127.5 ns
     - 72.7 ns
     - 1.483 V
   * - ss_3v0_85c
     - 180.3 ns
     - 58.7 ns
     - 164.0 ns
     - 92.7 ns
     - 1.400 V
   * - ss_3v0_0c
     - 161.0 ns
     - 48.5 ns
     - 129.7 ns
     - 70.6 ns
     - 1.422 V
   * - ff_3v6_0c
     - 133.6 ns
     - 51.7 ns
     - 107.1 ns
     - 63.2 ns
     - 1.561 V

With the column out of the way gain 4 is the slower range, 58% slower than gain 1 at ss_3v0_85c, and
stage_settle_g4 keeps only 7 ns of its 100 ns there.

Device voltages
---------------

The kit gives one voltage figure for its sg13_hv devices. The hv MOS model parameter library of the
kit (SG13G2_dev model parameters, PSP 103.6) states, in the header of its section High Voltage (hv)
MOS Transistors, a maximum drain-source voltage of 3.3 V for the fit, for the NMOS and the PMOS alike.
The same model cards carry safe-operating-area bounds of 3.0 V (VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX)
and 1.6 V (VDB_MAX and VSB_MAX), which the library switches off (SWSOA = 0). The kit's own I/O cell
library, sg13g2_io, is built from sg13_hv devices whose gates its level shifters and drivers swing
rail to rail from iovdd, and its Liberty views are characterised with iovdd at 3.0 V
(sg13g2_io_slow_1p08V_3p0V_125C and sg13g2_io_slow_1p35V_3p0V_125C), 3.3 V
(sg13g2_io_typ_1p2V_3p3V_25C and sg13g2_io_typ_1p5V_3p3V_25C) and 3.6 V
(sg13g2_io_fast_1p32V_3p6V_m40C and sg13g2_io_fast_1p65V_3p6V_m40C), each in its voltage_map. The
specification runs every device at up to 3.6 V. The project's row device_voltage holds every
analog device to 3.3 V across any two terminals, gates included, which is the model header's
drain-source figure and stricter than the I/O library's use.

The frame bench runs measure.stress after measure.frame, on the same run, over every device below the
top cell, leaving out the logic (noc, rangelatch, inv, nand2, nor2). It prints the largest voltage
across any two terminals (device_max_v, judged by the row), the largest drain-source voltage of an
analog MOS (device_vds_max_v) and the largest voltage from the gate of an analog MOS to its source,
drain or bulk (device_gate_max_v), each with its device. All three are taken from 400 ns, after the
power-up frame, in both runs of the bench (ADC switch closed in reset, adc_open=0, and open,
adc_open=1). Until the step study (Transient step) a bench of their own, stress, ran the frame deck
again for them; the figures below are from ``signoff sim`` of that bench on the first-cut schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - adc_open
     - device_max_v
     - device_vds_max_v
     - device_gate_max_v
   * - tt_3v3_27c
     - 0
     - 3.353 V
     - 3.177 V
     - 3.353 V
   * - tt_3v3_27c
     - 1
     - 3.352 V
     - 3.185 V
     - 3.352 V
   * - ss_3v0_85c
     - 0
     - 3.050 V
     - 2.850 V
     - 3.050 V
   * - ss_3v0_85c
     - 1
     - 3.049 V
     - 2.849 V
     - 3.049 V
   * - ss_3v0_0c
     - 0
     - 3.052 V
     - 2.883 V
     - 3.052 V
   * - ss_3v0_0c
     - 1
     - 3.050 V
     - 2.880 V
     - 3.050 V
   * - ff_3v6_0c
     - 0
     - 3.655 V
     - 3.489 V
     - 3.655 V
   * - ff_3v6_0c
     - 1
     - 3.655 V
     - 3.507 V
     - 3.655 V

The gate figure is the largest at every corner. It is set by the NMOS of the capbank switch xsg_out
(gate g4 against its bulk at vss) at the range change from gain 4 to gain 1, about 3 ns after clk
rises at 1600 ns: the rising ph1 edge lifts g4, which the range latch holds at the supply, about 50
mV above it just before the latch pulls it down. Every analog switch gate (ph1, ph1b, ph2, ph2b, g4
and g4b) swings rail to rail from the sg13_hv logic, and all but g4b overshoot the supply by 40 to 55
mV on the clock edges, so the figure is the supply plus that overshoot and passes 3.3 V at tt_3v3_27c
and ff_3v6_0c. Beside the MOS devices, the upper rhigh of the vcm divider has the whole supply from
its top terminal to its substrate terminal, so device_max_v would still reach the supply with the
gate drive mended.

The drain-source figure is set by the OTA's start-up pull-up xmsu_load1 (0.3/10 um PMOS). Its drain
is the start-up node kick, which the detectors hold between -20 and 40 mV whenever an output is above
about 1.2 V, and its source su1 sits 0.12 to 0.15 V below the supply. The figure passes 3.3 V at
ff_3v6_0c only. Next come the start-up pull-downs xmsu1 and xmsu2, 2.98 V at ff_3v6_0c with the
ADC switch open, whose drains a1 and a2 rise toward the supply while the stage slews; every other
analog MOS stays under 2.4 V there.

The power-up frame is left out of all three figures. With the ADC switch open in reset, the switch
first closes at 105 ns onto the discharged 2 pF ADC capacitors, the outputs fall from mid-supply to
about 0.3 V, and kick, held only by the 0.5 uA pull-up, follows them to -0.82 V at tt_3v3_27c and
-0.91 V at ff_3v6_0c. xmsu_load1 then sees 4.12 V and 4.51 V from drain to bulk, and cmc falls to
-0.41 V at ff_3v6_0c, which puts 4.02 V from gate to source on the CMFB switch xsp_cmc. With the ADC
switch closed in reset the power-up frame adds nothing at tt_3v3_27c and ff_3v6_0c. No bench checks
device voltages during the start-up ramps.

Meeting the row would need switch gates driven from a level held under 3.3 V less the overshoot, a
start-up pull-up split across two devices, and a vcm divider whose upper resistor does not span the
supply. Three attempts were made on a scratch branch of the tree, each run with ``signoff sim`` of the
stress bench on the schematic (the drawn core would have to change for the first), and none landed.

1. The start-up pull-up xmsu_load1 got its gate from ncasc and its bulk from su1, in a well of its own,
   so that su1 sits about 1 V above ncasc and the two pull-up devices share the supply; the upper rhigh
   of the vcm divider got its body from vcm (the resistor over an n-well tied to vcm). At ff_3v6_0c
   device_vds_max_v fell from 3.49 and 3.51 V to 2.93 and 3.06 V (ADC switch closed and open in
   reset), and xmsu_load1 and the vcm resistor left the list of devices over 3.3 V. device_max_v
   stayed at 3.664 V: the 34 devices still over 3.3 V are all analog switches, gate against bulk.
2. On top of the first, the last drivers of ph1, ph1b, ph2, ph2b, g4, g4b and rlhigh ran from two rails
   of their own: vhigh, fed from vdd through 30 kOhm of rppd and clamped to vss by a stack of five
   sg13_hv PMOS diodes (20/0.5 um, each in its own well), and vlow, fed from vss the same way and
   clamped to vdd by a second stack, each with 5 pF of cap_cmim. At ff_3v6_0c device_max_v fell to
   3.401 V, with vhigh between 3.25 and 3.35 V.
3. The same with 60 kOhm feeds, for less clamp current, and 10 pF on each rail. device_max_v was
   3.278 V at ff_3v6_0c and 3.128 V at tt_3v3_27c, both met, but 3.410 V at ss_3v0_0c taken to 3.6 V
   (the crossing ss_3v6_0c; the design as landed gives 3.665 V there). At ss_3v0_85c the rails sagged
   on the driver edges (vhigh down to 1.85 V, vlow up to 1.15 V), and the clocking bench counted 8
   overlaps there against none allowed.

The stack's own spread decides it. Four of those PMOS diodes at 5 uA, run alone at the corners
(a scratch deck with the kit's hv MOS corner libraries), gave 2.14 V at ff 85 C, 2.51 V at ff 0 C,
2.62 V at ss 85 C, 2.64 V at tt 27 C and 3.00 V at ss 0 C, about 16% either side of the middle. The
clamp must stay under about 3.25 V at 3.6 V and should not pull at 3.0 V, a window of about 4% either
side. A shunt clamp also needs a low feed resistance to carry the drivers' charge and a high one to
keep its current, and so its voltage, down; no value served both in the third attempt. What remains is
a gate-drive domain regulated to fractions of the supply set by resistor ratios (two regulators with
their own loops and start-up, shared by the columns of an array), which this revision does not have.
The row stays printed as unmet, 3.66 V at ff_3v6_0c, with the three attempts as its out-of-reach
records, signoff/records/device_voltage_attempt_1.txt to _3.txt, written from these notes.

Reset loop margin
-----------------

The first cut ran the reset loop of each range on that range's RL. Its review found 51.0 degrees at
ff_3v6_0c (gain 4, ADC switch open), 47.3 degrees there with wcs passives and 47.9 degrees with 20 fF
more on each of a1 and a2, which the drawn mirror gate lines and RL bodies add. On the schematic with
30 fF on each of a1 and a2 (xwa1 and xwa2), stab_reset gave the same 47.9 degrees at ff_3v6_0c.

The RL bypass switches are now driven by rlhigh, the nor of g4b and ph2b from the top cell, so the
full RL is in place only in gain-4 amplify and the reset loop of both ranges runs on the gain-1 RL.
With the same 30 fF, pm_reset at ff_3v6_0c rose to 65.4 degrees (gain 4, ADC switch open), and
offset_g4 went from 0.60 to 0.69 mV (30 seeds at tt_3v3_27c, schematic): the reset stores the offset at
the gain-1 core gain and amplify reads it at the gain-4 one, so the output mirror and sink mismatch
reaches the input scaled by the change of 1/(gm1 RA), as the plan's review warned. The gain-1 range
keeps one RL through reset and amplify, so offset_g1 carries no such term.

Doubling the input pair for offset (below) raised the reset crossover and took pm_reset at ff_3v6_0c
back to 57.2 degrees; a reset load of 1 pF across the outputs in place of 500 fF gave 67.8 degrees
(schematic, 30 fF on a1 and a2). On the extracted core pm_reset is 66.1 degrees at ff_3v6_0c, the
worst CI corner (``signoff sim`` of stab_reset on this tree, gain 4 with the ADC switch open).

Common-mode loop with the ADC switch open
-----------------------------------------

In reset the reset load floats across the outputs and carries no common mode, so with the ADC
switch open each output's common-mode load is only Cs in series with the column line, the virtual
ground behind the reset switch, the CMFB capacitors and the wiring. stab_cm ran reset with the ADC
switch closed only; it now also runs g1_reset_open and g4_reset_open (reset, adc_on=0). ``signoff
sim`` of stab_cm at each CI corner and at ff_3v6_0c taken to 3.0 V and 85 C (op_check_cm_hot), on
tree 34baa56 with the ota core extracted and the other blocks as schematics, gave:

.. list-table::
   :header-rows: 1

   * - state
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
     - ff_3v6_0c at 3.0 V, 85 C
   * - amplify, gain 1
     - 98.6 deg, 21.9 MHz
     - 103.8 deg, 18.2 MHz
     - 102.7 deg, 21.5 MHz
     - 95.7 deg, 25.0 MHz
     - 98.8 deg, 21.0 MHz
   * - amplify, gain 4
     - 98.3 deg, 24.3 MHz
     - 104.1 deg, 20.3 MHz
     - 102.9 deg, 24.0 MHz
     - 95.1 deg, 27.7 MHz
     - 98.5 deg, 23.4 MHz
   * - reset, gain 1, ADC switch closed
     - 101.4 deg, 23.0 MHz
     - 105.6 deg, 19.1 MHz
     - 104.8 deg, 22.5 MHz
     - 99.5 deg, 26.2 MHz
     - 101.5 deg, 22.4 MHz
   * - reset, gain 4, ADC switch closed
     - 102.2 deg, 22.9 MHz
     - 107.1 deg, 19.2 MHz
     - 106.2 deg, 22.6 MHz
     - 99.1 deg, 26.3 MHz
     - 102.4 deg, 22.3 MHz
   * - reset, gain 1, ADC switch open
     - 94.4 deg, 90.6 MHz
     - 96.7 deg, 81.1 MHz
     - 96.6 deg, 94.1 MHz
     - 99.6 deg, 104.8 MHz
     - 93.6 deg, 85.0 MHz
   * - reset, gain 4, ADC switch open
     - 99.8 deg, 105.5 MHz
     - 96.0 deg, 101.5 MHz
     - 97.5 deg, 117.4 MHz
     - 93.2 deg, 98.4 MHz
     - 98.5 deg, 99.3 MHz
   * - op_error_mv, worst state
     - 2.76
     - 2.54
     - 2.22
     - 5.34
     - 3.00

Without the 2 pF ADC capacitor the crossover rises about four times, to 81 to 117 MHz, but the
phase lag stays under 91 degrees up to 200 MHz and under 110 degrees up to 500 MHz, so the margin
falls by at most 11 degrees, to 93.2 degrees at worst (ff_3v6_0c, gain 4), and the gain margin is 24.7 dB or more. pm_cm
is now set by this state at every corner, far above its 45 degrees. The four earlier states gave the
pm_cm figures of the CI run on tree a7b7fcc again (98.3 degrees at tt_3v3_27c, 95.1 at ff_3v6_0c). op_error of the new states is 1.06 to 2.54 mV, and the worst of each
corner is unchanged but at ss_3v0_85c and ss_3v0_0c, where the new states raise it from 2.37 to 2.54
and from 2.06 to 2.22 mV. In the static phase the ADC plates behind the open switches have no path but
leakage and sit at 0.30 V at tt_3v3_27c and 1.25 V at ff_3v6_0c at 3.0 V and 85 C, against 6 mV in
the switched run, which never closes the switch; they are not among the compared nodes, and a 100 Mohm
path from each plate to its output moved pm by 0.002 degrees, so the bench is left as it was. One run
of the six states takes about 140 s on one core.

Offset
------

offset_g1 was 2.69 mV on the first cut against 3 mV, from 30 samples whose sigma has a standard error
of about 13%. With the reset-loop change above the same row gave 3.20 mV on the schematic. The gain-1
circuit had not changed: the added nor2 hands the later devices other random numbers (see below), so
the two figures are two draws of one sigma.
Each device group's share was then run on its own: 30 samples at tt_3v3_27c on the schematic with
mm_ok=0 on every kit device outside the group (tgate instances through a parameter, the bench's column
devices included), in copies of the tree.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - offset_g1 sigma
   * - input pair
     - xm1, xm2
     - 1.21 mV
   * - loads
     - xm3, xm4
     - 1.20 mV
   * - sinks
     - xm7, xm8
     - 0.82 mV
   * - output mirrors
     - xm5, xm6
     - 0.80 mV
   * - sink cascodes, output cascodes, reset switches, capacitor arrays
     - xm7c, xm8c, xm5c, xm6c, xresetp, xresetn, capbank
     - 0.03 mV or less each
   * - tail, rl, rl switches, start-up, reset load, cmfb, bias and vcm, bench column
     -
     - under 0.001 mV each
   * - the whole ota
     - ota.sp
     - 2.37 mV
   * - everything
     -
     - 3.20 mV

With mm_ok=0 the kit's Gaussian draws go to the devices that remain, in netlist order, so every group
ran on the same few random numbers: the pair's and the loads' samples are nearly opposite, sample by
sample, and the shares do not add up to the whole. Each row is still a 30-sample estimate of that
group's share. The loads' share goes as 1/l at a fixed current and the pair's as 1/sqrt(W L), and the
load and output-stage shares fall as gm1 rises. These variants ran on the numbers of the 3.20 mV run
(the same 30 seeds and the same netlist order), schematic, 30 fF on a1 and a2:

.. list-table::
   :header-rows: 1

   * - variant
     - offset_g1
     - pm_reset at ff_3v6_0c
   * - reset-loop change alone
     - 3.20 mV
     - 65.4 deg
   * - pair 80/1 um
     - 2.47 mV
     - 57.2 deg
   * - pair 80/1, sinks 48/2, reset load 1 pF
     - 2.28 mV
     - 67.8 deg
   * - pair 80/1, sinks 48/2, reset load 1 pF, loads 12/0.6 and mirrors 36/0.6
     - 2.01 mV
     - 64.8 deg

The longer sinks no longer match the 4/1 bias unit of the tail and the bias block, an imbalance that
the common-mode loop then has to absorb, and with them op_check_reset read 11 mV at ff_3v6_0c on the
extracted core, through the 1 Gohm static path of cmc and the sinks' four times larger gate leakage (see
Static operating points). Since the target was met without them, the sinks stayed at 24/1 um. The design keeps the pair at 80/1 um, the loads at 12/0.6 um, the mirrors at
36/0.6 um and the reset load at 1 pF. The larger pair lowered the pole at a1 from 218 to 178 MHz at
ff_3v6_0c on the schematic; the reset load restores the reset loop.

With 100 samples at tt_3v3_27c (``signoff sim offset_g1 --samples 100``), the first cut gives 2.98 mV
on the schematic and this tree 1.79 mV with the extracted core; a sigma from 100 samples has a
standard error of about 7%.

Drawn core
----------

layout/ota_core.py places the kit's nmosHV, pmosHV, rppd, ptap1 and ntap1 cells and wires them by
coordinates. Every transistor is drawn as single fingers abutted so that neighbours share a strip,
each drain between two fingers of its own device, with a dummy finger at each row end tied to the
row's source. The pair is common-centroid (ABBAABBA, 10 um fingers), the loads and mirrors share one row
in the order M5 M5 M5 M3 M6 M6 M6 M4 M4 M6 M6 M6 M3 M5 M5 M5 (2-finger units of 3 um), so that M3, M4, M5
and M6 have one centroid, and the sinks are interdigitated ABBA. The RL bars stand in one column
beside the mirror row with a dummy at each end, each side as its gain-1 bar, the two bars of the
gain-4 segment and the two bars of the gain-8 segment, folded so that c closes at the top in the middle
of the column; the gain-8 bars hang from the top line of the gain-4 bars, so that every head that
joins another at the top lies on one line whatever the segments' lengths. The gain-4 and gain-8
bypass pairs stand one above the other in a well of their own above the column. Drain and strip nets run on metal2 tracks across each row, gates on
poly bars above it, and rows are joined by metal3 risers; a1 and a2 take the two tracks farthest apart
over the pair. Ports are labelled on metal2 or metal3 with pins, and the inner nets that benches probe
(a1, a2, c, kick, n1, n2, p1, p2, r1, r2, r1mid, r2mid, r1g8, r2g8, r1g8mid, r2g8mid, su1, t1, tail)
carry text labels.

The first drawing failed the kit's M2.d (minimum metal2 area) in signoff's drc at the resistor heads,
where a via1 and a via2 stack with no track: those heads now get a 0.6 um metal2 pad. The kit's main
deck run alone with klayout -b had not reported it. The first floorplan also had a tie
on both sides of every NMOS band, so that no single tie was needed and leaving one out could not be
caught. The compacted floorplan puts the start-up devices into the bands and one substrate tie inside
each NMOS band, between its two rows, which keeps every N+ area within 11.4 um of a tie
(layout/rules.py), and each tie is then needed.

Gain-8 load resistor
--------------------

Gain 8 feeds back through one unit, so its feedback factor is about 0.089 against 0.16 at gain 4,
and on the gain-4 RL its crossover would halve. A third RL segment, two folded bars on each side
between the gain-4 segment and c, is added in gain-8 amplify and bypassed by a PMOS pair (xms3, xms4,
gate rl8) in every other state; reset keeps the gain-1 RL in every range. Its length is the layout
script's --rl-g8-um. It was swept on the extracted core at the four CI corners: for each length a copy
of the tree had the bars of spice/ota.sp set to half the length and the core drawn with
``layout/ota_core.py --rl-g8-um L``, and ``signoff sim signoff/keacolumnamp.toml settle_g4 --at range1=1
--at full_scale=0.149`` and ``signoff sim signoff/keacolumnamp.toml stab_g8`` ran there (tree e5e2a1a
and the next two, whose circuits are the same, with the other blocks as schematics). The table gives
the worst corner of each figure. In five of the 36 stab_g8 runs, at ff_3v6_0c for 28, 40, 45 and
90 um and at tt_3v3_27c for 40 um, the static phase found its operating point only at the second or
third start of measure.loopbench (Static operating points); op_check_g8 was under 5.4 mV in every run.

===========  ============  =================  ==================  ==================  =====================
segment um   gain-8 RL     settle_g8 ns       stage_settle_g8 ns  pm_g8 deg           gain-8 crossover MHz
===========  ============  =================  ==================  ==================  =====================
22.5         24 kOhm       120.2 ss_3v0_85c   62.6 ss_3v0_85c     84.1 ff_3v6_0c      14.7 to 19.3
28           25 kOhm       117.1 ss_3v0_85c   55.4 ss_3v0_85c     83.0 ff_3v6_0c      15.4 to 20.1
34           27 kOhm       114.2 ss_3v0_85c   47.3 ss_3v0_0c      81.7 ff_3v6_0c      16.1 to 21.0
40           28 kOhm       111.7 ss_3v0_85c   50.8 ss_3v0_85c     80.4 ff_3v6_0c      16.8 to 21.8
45           30 kOhm       109.8 ss_3v0_85c   54.0 ss_3v0_85c     79.4 ff_3v6_0c      17.4 to 22.4
56           33 kOhm       106.4 ss_3v0_85c   53.5 ss_3v0_0c      77.1 ff_3v6_0c      18.5 to 23.7
67.5         36 kOhm       103.5 ss_3v0_85c   55.9 ss_3v0_0c      74.9 ff_3v6_0c      19.5 to 24.8
90           42 kOhm       99.3 ss_3v0_85c    64.3 ss_3v0_85c     70.9 ff_3v6_0c      21.2 to 26.6
135          54 kOhm       94.2 ss_3v0_85c    77.6 ss_3v0_85c     64.5 ff_3v6_0c      23.4 to 29.1
===========  ============  =================  ==================  ==================  =====================

The gain-8 RL is the sum of the three segments at the rppd's nominal sheet resistance. A longer
segment raises the crossover and shortens settle_g8, which the column's 1 V return bounds, but past
about 30 kOhm the large step overshoots: at 90 um the output of stage_settle_g8 at ss_3v0_85c is
34 mV above its final value 25 ns after the step, where at 45 um it is 2.9 mV. A shorter segment
gives a slower linear tail. stage_settle_g8 also moves as ringing peaks cross the 1 mV band, so it
is not smooth in the length. The segment is 34 um, two bars of 17 um, the shortest worst case of the
sweep (47.3 ns against 100 ns), with pm_g8 at 81.7 deg or more. The other rows of gain 8 were run
with it (Gain 8). The kit's DRC, LVS and extraction pass on the drawn core (signoff run
signoff/ota.toml), and dc_gain, the worst of the three RL states, is 71.7 dB at ss_3v0_85c.

Static operating points
-----------------------

With the drawn core and the 80 um pair, op_check_g1 read 13.1 mV at ff_3v6_0c and op_check_reset, cm
and noise 11.0 to 11.2 mV at ss_3v0_0c. The transient and the static phase agreed on cmc to microvolts;
the static x and output common mode were off. The gate leakage of the pair and of the sinks, about 10 to
18 pA, flowed through the 1 Gohm static paths of x and cmc; the output common mode follows cmc with a
large gain, so 10 mV at cmc's path showed as 10 mV at the outputs. The static paths are now 100 Mohm,
and the same runs give 2.1 to 2.9 mV.

stab_cm then stopped on its first run: the pole at a1 is read from the differential signal a1 - a2 over
xp - xn, which a common-mode injection leaves at numerical noise, and the measure found no crossing. The
deck now reads it only when the injection is differential.

At the crossings ff_3v0_85c and fs_3v0_85c the static operating point of the amplify phase failed in
stab_g1, stab_g4 and stab_cm (every node NaN after gmin and source stepping, trouble at the range
latch's master), while the switched transients before them ran. Two kinds of node float in amplify: the
plates of the reset load behind its open switch, and the middle nodes of the stacked NAND and NOR gates
of the logic with both devices off. Both are left to leakage alone, and the nodesets taken from the
transient put one such middle node at -92 mV. A 100 Mohm path from each reset-load plate to its output
mended three of the four cases. Leaving all the logic's nodes without nodesets mended the fourth but
stopped stab_reset at ff_3v6_0c_wcs; leaving out only the stack middles mends every case, so
measure.loopbench takes --free patterns of nodes that get no nodeset and the static benches give it
``'*.mid'``. The range latch is also held at its state through 10 kOhm to the bench's range level in the
static benches (100 Ohm since the sweep of the unit capacitor, see below).

Reset recovery
--------------

Frames that the benches did not have showed that the stage carried one frame into the next (D1 and D2
in the design review). The rows recovery_g4, memory_g1 and memory_g4 were written for them first, and
on tree 50d5318 at ss_3v0_85c they gave 75.6, 1.65 and 2.69 mV. After an overload frame the outputs sat
at the rails; reset slewed them back on the 60 uA sinks for most of the phase, and the virtual grounds,
tied to the outputs through the reset switches, dragged the column lines through Cs while the column
followers were still settling.

The fix is a transmission gate across the outputs (xequalize, 8/16 um) that conducts for the first
few nanoseconds of every reset phase. Its pulse comes from the clock generator: it starts with phase 1,
so only after phase 2 is off, and ends when phase 1, delayed through 50 kOhm of rhigh and 200 fF of
cap_cmim, crosses an inverter threshold. The clocking bench on tree ac19605 measured 6.1 ns at
ff_3v6_0c, 8.4 ns at tt_3v3_27c, 10.6 ns at ss_3v0_85c and 12.1 ns at ss_3v0_0c, ending at least 84.6 ns
before the reset switch starts to open. At ff_3v6_0c the overloaded outputs come within 100 mV of each
other about 3 ns after the pulse starts, and the clocking row fails a pulse under 5 ns.

.. list-table:: signoff sim of the three benches at each corner, ota core extracted, other blocks schematic
   :header-rows: 1

   * - row
     - limit
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
   * - recovery_g4, tree 50d5318, no equalizer
     - 2 mV
     -
     - 75.6 mV
     -
     -
   * - recovery_g4, tree ac19605
     - 2 mV
     - 0.48 mV
     - 3.05 mV
     - 0.63 mV
     - 0.07 mV
   * - memory_g1, tree 50d5318
     - 1 mV
     -
     - 1.65 mV
     -
     -
   * - memory_g1, tree ac19605
     - 1 mV
     - 0.11 mV
     - 0.89 mV
     - 0.14 mV
     - 0.02 mV
   * - memory_g4, tree 50d5318
     - 1 mV
     -
     - 2.69 mV
     -
     -
   * - memory_g4, tree ac19605
     - 1 mV
     - 0.17 mV
     - 1.11 mV
     - 0.22 mV
     - 0.03 mV

The pulse width and the switch were swept at ss_3v0_85c by running ngspice on copies of the run decks
of recovery_g4 and memory_g4 that signoff sim had written, with the equalizer's lines edited. The
widths are those of the clock generator alone with the same load, so they are approximate.

.. list-table:: ss_3v0_85c, copies of the run decks of tree df46041
   :header-rows: 1

   * - equalizer
     - pulse
     - recovery_g4
     - memory_g4
   * - 4/8 um
     - about 11 ns
     - 3.22 mV
     - 1.13 mV
   * - 8/16 um
     - about 7.5 ns
     - 2.81 mV
     - 1.06 mV
   * - 8/16 um
     - about 11 ns
     - 2.82 mV
     - 1.06 mV
   * - 8/16 um
     - about 13.5 ns
     - 2.87 mV
     - 1.08 mV
   * - 8/16 um
     - about 16 ns
     - 2.95 mV
     - 1.11 mV
   * - 16/32 um
     - about 11 ns
     - 2.74 mV
     - 1.04 mV
   * - 8/16 um, reset switches 2/4 um
     - about 11 ns
     - 4.17 mV
     - 1.53 mV
   * - 8/16 um, a 2/4 um gate across xp and xn as well
     - about 11 ns
     - 2.85 mV
     - 1.08 mV

With signoff sim, a 4/8 um gate with a 20 ns pulse gave 3.44 and 1.25 mV and with a 40 ns pulse 4.55 and
1.61 mV (memory_g1 1.16 mV, missed). A long pulse keeps the outputs shorted while the column kicks x,
and the reset loop then has to move x back later in the phase. The 16/32 um gate gained 3% and 2% for
twice the device and gate load and twice the injected charge, so the 8/16 um gate stays.

recovery_g4 and memory_g4 remain missed at ss_3v0_85c, and most of each miss is the column's own
settling. In the measured frame the column line returns by 1 V (or 250 mV) in the reset phase, while
the reference frame follows a zero frame and its column does not move. A deck of the bench's column
pair alone (benches/fixture.inc) with Cs to virtual grounds held by ideal sources, run once at the four
corners, leaves the column 0.67 mV below its level 94 ns after a 1 V return at ss_3v0_85c and 0.30 mV
after 250 mV, which the gain of 4 makes 2.7 and 1.2 mV at the output; at tt_3v3_27c the same is 0.09 and
0.04 mV. The follower's tail has a time constant of about 18 ns at ss_3v0_85c (2 pF on about 0.11 mS),
so no switch in the stage can shorten it; the stage adds about 0.3 mV to recovery_g4 and takes about
0.1 mV off memory_g4. A scratch deck with symmetric +250 mV frames and the column returning 20 ns
earlier, at the end of the overload frame, gave 1.5 mV. Three recorded attempts
(signoff/records/reset_recovery_attempt_1.txt to _3.txt: 4/8 um with 20 ns, 8/16 um with 11 ns,
16/32 um) carried both rows as out of reach in signoff/pending. The smaller unit capacitor of Input
capacitance lightens the column line, and with it both rows are met at every corner and gate; the
records stay as the history of the equalizer.

offset_g1 read 2.21 mV and offset_g4 0.594 mV (30 samples at tt_3v3_27c, tree df46041), against 1.59 and
0.59 mV on tree d093bd6. With the equalizer taken out, or with its gates tied off, offset_g1 read 2.20
and 2.21 mV, so the equalizer itself does not move it: as in the offset note above, the devices added to
the clock generator hand the later devices other random numbers, and the two figures are two draws of
one sigma. Taking the pulse from n1b, one inverter fewer, gave 2.11 and 0.68 mV in the offset runs of
``make figures`` on tree de85462.
``signoff sim offset_g1 --samples 100`` on tree 2c3f212 gave 1.84 mV, against 1.79 mV on tree 47c8e14,
before the equalizer.

The static operating points of the stability benches failed once the pulse circuit was in (pm_reset_wcs
at ff_3v6_0c first, then in each full run one or two other decks at random, every node NaN after gmin
and source stepping). Taking the pulse from n1b and ph1b instead of loading n1, leaving every node of the
clock generator to its own nodeset (``--free 'xdut.xnoc.*'``), and freeing one node or another each
mended the failing deck and broke a different one, so the failure is numerical rather than a node. A
static deck whose operating point fails is now run once more with the range latch's nodes free as well
(measure.loopbench, RETRY_FREE); its operating point is still compared with the switched run. In the
four-corner run of the five loop benches on tree ac19605, stab_g4 at ss_3v0_0c took that second run and
every row was met. A third run, with the clock generator's nodes started from the switched run as well,
followed the unit capacitor sweep (Input capacitance).

With the switched run at a 2 ns step, noise_g4 at ff_3v6_0c read 203.0 uV in one run and 209.9 uV in
another with the starts in another order, with the same x, outputs and cmc. The first run's gain-4 reset
phase had settled with the range latch low (g4 0 V, the master node at 0.80 V against the 10 kOhm of
static.inc pulling it to 3.6 V), so its reset noise came from the gain-1 network; the op check, which
compared only x, the outputs and cmc, did not see it, and the runs before had the same state there. The
static decks now print g4, ph1 and ph2, and a start whose latch output or phases lie on the other side of
mid-supply from the switched run counts as failed and is followed by the next one. At ff_3v6_0c with the
95.1 fF unit the gain-4 reset decks with the ADC switch open settled with g4 low at every start, so the
latch is now held through 100 Ohm, which its gates cannot hold against; in the right state no current
flows in it, and noise_g4, pm_g4 and the op checks at ff_3v6_0c and ss_3v0_85c read as before. The first start now
takes the clock generator's nodes from the switched run as well (``--hold 'xdut.xnoc.*'``), which found
the operating point at once in every loop and noise deck but stab_g4 at ss_3v0_85c; the next start
leaves the generator to its own nodeset, and the last frees the range latch too.

The equalizer's two devices swing gate to bulk like the other switches, 3.63 V at ff_3v6_0c in the stress
bench, so they are among the devices over 3.3 V but do not raise device_max_v, which stays at 3.66 V on
the gain-4 group switch.

Reset-phase noise
-----------------

The noise bench carries the noise at the virtual ground in a static reset phase (v(xp) - v(xn)) to the
output by the ratio from x at the end of reset to the output at the end of the next amplify phase. A
noise sample at x is frozen on Cs and on everything else at x, Cx (the ota's input pair, the reset and
group switches and the wiring), and the amplify phase moves all of that charge onto Cf, so the ratio is
(Cs + Cx)/Cf rather than the Cs/Cf of 4 that the bench used before. The ratio is measured in the circuit
at each corner. measure.loopbench runs the noise deck once more as a transient with the clock running
(``--transient``), in which a differential current of 0.5 uA at the ota's mirror nodes a1 and a2 raises x
in the reset phase from 800 ns and lowers it in the next, and stops 3 ns after the reset switch opens.
The loop moves x and the ota's gates together, as it does for the ota's own noise, and measure.noise
takes the ratio as the change of the output at the end of each amplify phase over the change of x at
the end of the reset phase before it (``--reset-transient``).

A voltage step in series with a reset switch does not measure this ratio, since the reset loop holds x
and the output follows the step. In a copy of the deck at tt_3v3_27c (126.5 fF unit), 5 mV in series
with xresetp moved x by 1 uV and the output by 5.0 mV. A step between x and the ota's input would leave
the ota's gate capacitance out of Cx.

The first transient kept the static paths of benches/static.inc, whose 100 Mohm from x to the opposite
output leaks part of the frozen charge within an amplify phase. The ratio read 4.877 with them and 4.931
without them at tt_3v3_27c, so the transient now leaves them out. A 1 ns maximum step and a 0.1 ns one
gave 4.9310 and 4.9309, and injections of 0.5, 1 and 2 uA 4.9305 to 4.9310.

With the 126.5 fF unit and the extracted core the ratio read 4.93, 4.81 and 5.06 at tt_3v3_27c,
ss_3v0_85c and ff_3v6_0c, so Cx is about 240 fF, and noise_g4 read 167.7 and 168.8 uV at tt_3v3_27c and
ss_3v0_85c against the 146 to 150 uV that Cs/Cf had given (signoff sim on tree bc0a391). Its 167.8 uV at
ff_3v6_0c came from a static reset phase with the range latch in the other state (Static operating
points); with the check of the logic state the same unit reads 171.3 uV there.

Input capacitance
-----------------

The column line carries its own 1 pF and Cs, so Cs is half of what the column current slews and the
follower settles. With Cs at 1 pF the follower's tail left settle_g1 at 174.8 ns at ss_3v0_85c against
the 150 ns stretch, and recovery_g4 and memory_g4 out of reach (Reset recovery). A smaller unit
shortens the column's settling and costs noise, feedback factor against the fixed Cx, and tolerance of
the gain-8 ratio to stray coupling. ``make capacitance`` sweeps the unit on the extracted core: each side
runs in a copy of the tree with the units of capbank.sp scaled, every row that the unit moves runs at
its own corners with the offsets from 30 samples at tt_3v3_27c, and measure.capacitance prints the worst
corner of each row. The table below is its output, with the unit's side in um as 6.46, 6.84, 7.03, 7.21,
7.91 and 9.13: the settling, recovery, memory, gain and offset rows from runs on trees 740da47 to
467a19a, which differ only in the scripts and the unit, and the loop and noise rows from runs again on
tree 34e2da7 (see below). Units are named by the kit's typical capacitance, area and edge, so 126.5 fF
is the former 9.13 um unit. Each column is the worst corner of every row, with its figure.

=============================  ==================  ==================  ==================  ==================  ==================  =======================
figure                         Cu 63.6 fF          Cu 71.3 fF          Cu 75.3 fF          Cu 79.1 fF          Cu 95.1 fF          Cu 126.5 fF
=============================  ==================  ==================  ==================  ==================  ==================  =======================
settle_g1 (max 250)            136.7 ss_3v0_85c    141.2 ss_3v0_85c    143.6 ss_3v0_85c    145.9 ss_3v0_85c    155.6 ss_3v0_85c    174.8 ss_3v0_85c
settle_g4 (max 250)            104.9 ss_3v0_85c    108 ss_3v0_85c      109.7 ss_3v0_85c    111.3 ss_3v0_85c    118.4 ss_3v0_85c    132.5 ss_3v0_85c
stage_settle_g1 (max 100)      45.8 ss_3v0_85c     44.91 ss_3v0_85c    44.49 ss_3v0_85c    44.12 ss_3v0_85c    42.91 ss_3v0_85c    49.08 ss_3v0_85c
stage_settle_g4 (max 100)      45.8 ss_3v0_85c     43.84 ss_3v0_85c    43.02 ss_3v0_85c    42.34 ss_3v0_85c    40.49 ss_3v0_85c    39.73 ss_3v0_85c
recovery_g4 (max 2)            0.2832 ss_3v0_85c   0.4044 ss_3v0_85c   0.4825 ss_3v0_85c   0.5697 ss_3v0_85c   1.074 ss_3v0_85c    3.054 ss_3v0_85c missed
memory_g1 (max 1)              0.06215 ss_3v0_85c  0.08952 ss_3v0_85c  0.107 ss_3v0_85c    0.1265 ss_3v0_85c   0.2434 ss_3v0_85c   0.8871 ss_3v0_85c
memory_g4 (max 1)              0.1091 ss_3v0_85c   0.1547 ss_3v0_85c   0.1839 ss_3v0_85c   0.2163 ss_3v0_85c   0.4019 ss_3v0_85c   1.109 ss_3v0_85c missed
noise_g4 (max 250)             226.1 ff_3v6_0c     214.9 ff_3v6_0c     209.9 ff_3v6_0c     205.4 ff_3v6_0c     190.6 ff_3v6_0c     171.3 ff_3v6_0c
pm_g1 (min 55)                 85.69 ff_3v6_0c     85.57 ff_3v6_0c     85.5 ff_3v6_0c      85.43 ff_3v6_0c     85.2 ff_3v6_0c      84.8 ff_3v6_0c
pm_g4 (min 55)                 82.84 ff_3v6_0c     82.71 ff_3v6_0c     82.66 ff_3v6_0c     82.6 ff_3v6_0c      82.28 ff_3v6_0c     81.43 ff_3v6_0c
pm_reset (min 45)              63.2 ss_3v0_0c      63.62 ss_3v0_0c     63.85 ss_3v0_0c     64.09 ss_3v0_0c     65.02 ff_3v6_0c     66.05 ff_3v6_0c
pm_cm (min 45)                 90.34 ff_3v6_0c     90.73 ff_3v6_0c     90.92 ff_3v6_0c     91.1 ff_3v6_0c      91.8 ff_3v6_0c      93.14 ff_3v6_0c
gain_error_g4 (max 1)          0.0902 ss_3v0_85c   0.08669 ss_3v0_85c  0.08501 ss_3v0_85c  0.08357 ss_3v0_85c  0.07779 ss_3v0_85c  0.065 ss_3v0_85c
offset_g1 (max 3)              2.108 tt_3v3_27c    2.109 tt_3v3_27c    2.109 tt_3v3_27c    2.11 tt_3v3_27c     2.111 tt_3v3_27c    2.112 tt_3v3_27c
offset_g4 (max 3)              0.8025 tt_3v3_27c   0.7752 tt_3v3_27c   0.7633 tt_3v3_27c   0.7529 tt_3v3_27c   0.7193 tt_3v3_27c   0.6789 tt_3v3_27c
reset ratio, largest           6.116 ff_3v6_0c     5.889 ff_3v6_0c     5.789 ff_3v6_0c     5.702 ff_3v6_0c     5.415 ff_3v6_0c     5.064 ff_3v6_0c
Cx in fF, largest              243 ff_3v6_0c       243 ff_3v6_0c       243 ff_3v6_0c       243 ff_3v6_0c       243 ff_3v6_0c       243 ff_3v6_0c
gain-8 allowance in fF, least  0.487 ff_3v6_0c     0.550 ff_3v6_0c     0.582 ff_3v6_0c     0.614 ff_3v6_0c     0.745 ff_3v6_0c     1.002 ff_3v6_0c
coupling estimate in fF        0.200               0.200               0.200               0.200               0.200               0.200
=============================  ==================  ==================  ==================  ==================  ==================  =======================

The gain-8 allowance is the one-sided coupling from x to its own feedback output (the output that its
Cf reaches, outn for xp) that would move the gain-8 gain by 1% after the finite loop gain has taken its
part. At gain 8 Cf is one unit, so a coupling c moves the gain by c/Cu; 1/(A beta) at gain 8 is the
gain-4 error times beta4/beta8 = 2(9 Cu + Cx)/(10 Cu + Cx), which is under 2, so twice gain_error_g4
stands for it. The estimate beside it is what the drawn array would add between x and that output.
The off switches there in gain 8 (the reset switch and the two group switches) give 3e-11 fF in the
kit's models (benches/switch_coupling.sp), since the device models put the capacitance of an off
switch to its gate and bulk, which are at AC ground, and none between its ends. The link from x to the
core, shielded in the drawn array, is taken as 5 um of Metal2 at 1 um beside an output where it enters
the core: 0.2 fF at the 41 aF/um of the kit's Metal2 sidewall rule in Magic's extraction rules. A
coupling to both outputs cancels in the differential gain, so only the one-sided part counts.

The unit is the smallest of the sweep whose noise_g4 stays within the 210 uV design bound at every
corner and whose allowance is at least twice the estimate: 7.03 um, 75.3 fF, so Cs is 602 fF. Its noise
reads 209.9 uV at ff_3v6_0c, at the bound and 16% under the 250 uV limit, where the next smaller unit
reads 214.9 uV, and its allowance is 0.58 fF at ff_3v6_0c against 0.4 fF. The allowance alone would allow a unit down to about 55 fF, so the noise sets
the choice. recovery_g4 and memory_g4 are met at every corner with it and gate, and both stretch rows
are met (settle_g1 143.6 ns, settle_g4 109.7 ns at ss_3v0_85c). The input pair was not resized, since
the unit chosen by the noise bound met every row. The 1 pF reset load stays, since it is sized for the
reset loop: pm_reset falls from 66.1 to 63.9 deg at worst. offset_g1 did not move with the unit (the
same 30 seeds, and gain 1 keeps one RL in both phases), and offset_g4 grew with 1 + Cx/Cs, from 0.68 to
0.76 mV.

stab_g4 at tt_3v3_27c with the 71.3 and 79.1 fF units found no operating point in its static phase,
neither from the switched run nor with the range latch free, and gave no phase margin. A third run with
the clock generator's nodes started from the switched run as well (``--hold 'xdut.xnoc.*'``) converged,
and its op check read 2.7 mV. Those two columns were run again with it. The noise figure at ff_3v6_0c
then turned out to come from a static reset phase with the range latch in the gain-1 state (Static
operating points), so the loop and noise benches of every unit were run again with the check of the
logic state, on tree 34e2da7 with the switched run at 2 ns; their rows in the table are from those runs
and the other rows, whose decks the change does not touch, from the first. With the 95.1 fF unit the
gain-4 reset decks with the ADC switch open still settled in the other state at ff_3v6_0c at every
start, and its stab_reset and stab_cm ran once more on tree 57e542b, which holds the range latch
through 100 Ohm.

Model
-----

model/keacolumnamp.va is fitted at each corner by the model bench (measure/model.py) from runs of the
extracted core: the loop gain of each range from the stability deck, the OTA's DC transfer and a large
step in each RL state, the switches and capacitors of the stage measured in a network deck, and the
equalizing pulse of the clock generator. The notes below come from ``signoff sim`` of the model bench,
one corner at a time, while the fit was built, or since.

- The first loop fit took the output load as a plain 2 pF ADC capacitor, but the stability deck puts
  the ADC behind its sampling switch, whose resistance adds phase lead: gain 1 at tt_3v3_27c has 86
  degrees in the stability deck and 74 degrees with the direct ADC capacitor of the settling benches.
  The fitted pole took up the lead, and stage_settle missed by 15% (gain 1) and 25% (gain 4). The fit
  now uses the measured admittance of the switched ADC, and the fitted loop gives the direct-ADC
  margin within 0.4 degrees. The pm rows therefore judge a loop with about 11 degrees more margin than
  the settling benches run; both are above the 55 degree limit.
- With a constant OTA input capacitance the model's gain-4 overshoot was 0.4 mV against the
  transistors' 1.25 mV, and its last exit came 20% early. The input capacitance is 328 fF up to 20 MHz
  and 209 fF above 200 MHz in the high RL state, the pair's gate-drain capacitance times the swing of
  the mirror gates; the model has a fixed part and a Miller part behind its own pole, both fitted to the
  OTA's input admittance.
- Switch resistances taken from the netlist comments (about 2 kOhm for the group switch) were wrong:
  the switch measures 2.65 kOhm at tt_3v3_27c and 4.64 kOhm at ss_3v0_85c. The loop fit took the error
  up as a 1.7 GHz pole, and model_stage_g1 missed at 10.2% at ss_3v0_85c. The network deck now measures
  every switch at each corner, and the group switch's resistance follows the virtual-ground level,
  which sits 0.23 V lower after a full-scale gain-1 step (7% lower resistance at ss_3v0_85c); with a
  fixed value model_stage_g1 was 5.8% off, now 1.6%.
- A one-pole OTA fit missed by 9 to 13%: the OTA as the loop sees it has delay-like excess phase. Two
  real poles with the loop's crossover weighted most fit within 2 to 5%.
- Expanding the output mirror's current on the rising side only overstated the differential current by
  3 to 7% near the knee, and the model left slewing too early. Both sides now follow a square law,
  with the knee fitted where the settling leaves slewing.
- The OTA step bench stopped on the 1:1 mirror fault: with cmc held at nbias the sinks' 60 uA
  outweighed the mirrors, and the rising current read negative. cmc is now set to the level that the
  DC servo gives, the standing current that the CMFB would set.
- Tree 467a19a took the arrays' unit from cap_cmim 9.13 um (126.5 fF) to 7.03 um (75.3 fF) and left
  the CMFB's capacitors and the reset load at 9.13 um. The network deck measured one unit from a
  literal 9.13 um cap_cmim and built the arrays, the CMFB's sense capacitance and the reset load from
  it, so it still read 126.5 fF, inside its 100 to 160 fF check, and gave the model a Cs of 1012 fF
  against the circuit's 602 fF. On that tree at tt_3v3_27c the loop fits missed by 8.4% (gain 1) and
  11.1% (gain 4), and model_g1, model_g4, model_stage_g1 and model_stage_g4 read 22.3, 25.0, 10.4 and
  34.7%. The deck now measures each capacitor from the circuit: Cs, the gain-4 feedback capacitor and
  the gain-1 feedback with the switched group from three instances of capbank, x held and its current
  read; the sense capacitance from an instance of cmfb in amplify, both outputs driven and cmc held; and
  the reset load from its own capacitor lines, which measure.model copies from spice/keacolumnamp.sp
  into the deck, since the top cell is not one of the bench's cells and has no operating point of its
  own. Instances measure what the cells hold, count and kit model included, so no copied size is left
  to go stale. The model takes sampling_c, feedback_c, group_c and reset_load_c in place of unit_c. The
  bench stops if the arrays' ratios miss gain 4 or gain 1 by more than 2%, or if the array unit (Cs / 8)
  lies outside 50 to 160 fF, which holds the sweep of make capacitance at every corner, the CMFB unit
  outside 100 to 160 fF or the reset load outside 0.8 to 1.3 pF. On tree 3ec947e the loop fits are
  within 1.4 to 3.4% and the four rows within 2.0% at the four CI corners (datasheet, Model), and the
  model's recovery_g4 figure is 2 to 4% above the transistors'.

The 1:1 mirror fault, run through the model bench at tt_3v3_27c on the schematic, moved the fitted
slew currents from 75.2 to 27.5 uA rising and 44.3 to 14.9 uA falling (gain-1 RL), and 162.1 to 74.9
and 58.1 to 19.5 uA (gain-4 RL); the model, refitted to the faulty core, still followed the
transistors within 1%, and the transistors' stage settling went from 43 to 148 ns. The fault entry is
therefore aimed at stage_settle_g1.

With the 126.5 fF unit the transistors overshot the full-scale gain-4 step with the stronger column by
1.25 mV at tt_3v3_27c, just outside the 1 mV band, and the model by 1.30 mV; a peak that crossed the
band moved the last exit by about 7 ns. With the 75.3 fF unit the peaks are 0.36 and 0.33 mV at
tt_3v3_27c and 2.57 and 2.40 mV at ss_3v0_0c, and at every CI corner both peaks of a run lie on the same
side of the band, gain 1 included (0.40 and 0.50 mV at ss_3v0_0c).

Output equalizer
~~~~~~~~~~~~~~~~

The equalizer is one more clock-driven conductance across the outputs, 1/equalize_r while its pulse is
on. The pulse starts with the model's ph1 and ends when a copy of ph1, delayed through an RC node inside
the module with a time constant of equalize_width / ln 2, crosses half the supply, that is
equalize_width after ph1 rises. The node stands in for the rhigh and cap_cmim delay of spice/noc.sp,
since OpenVAF has no timer or delay. The model bench measures the closed equalizer at mid-supply, and
the open one with its ends driven apart (its junctions and coupling, added to the output capacitance), in
the network deck, and the width of eq at half the supply in benches/model_equalizer.sp: the clock
generator alone, with the equalizer and its wires on eq and eqb, read in its second reset phase. The
bench also runs recovery_g4 through the same column with the transistors and with the model, and takes
both through measure.recovery as the recovery_g4 bench does. It prints them as recovery_transistors_mv
and recovery_model_mv, which no row reads.

The figures below come from one ``signoff sim signoff/keacolumnamp.toml model`` run at each of three
corners, with the ota core extracted and the other blocks as schematics, on the model, benches and
scripts of commit 936ffce. The first three rows are the transistors' figures that the fit takes, the
settling rows compare the model with the transistors, and the last row gives both:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt_3v3_27c
     - ss_3v0_85c
     - ff_3v6_0c
   * - equalizer on resistance, mid-supply
     - 329 Ohm
     - 573 Ohm
     - 223 Ohm
   * - open equalizer, to the half circuit
     - 8.1 fF
     - 8.4 fF
     - 7.9 fF
   * - eq pulse width at half the supply
     - 8.72 ns
     - 10.98 ns
     - 6.31 ns
   * - model_g1
     - 0.49%
     - 0.45%
     - 0.60%
   * - model_g4
     - 0.33%
     - 0.29%
     - 0.39%
   * - model_stage_g1
     - 0.81%
     - 1.94%
     - 0.32%
   * - model_stage_g4
     - 1.37%
     - 0.64%
     - 0.89%
   * - recovery_g4 error, transistors / model
     - 0.449 / 0.514 mV
     - 2.82 / 3.36 mV
     - 0.070 / 0.079 mV

The equalizer is open in amplify and adds 8 fF to an output load of about 2.4 pF, so the settling
agreement hardly moves: the model bench at tt_3v3_27c on df46041, with the equalizer in the transistors
and not yet in the model, printed 0.49%, 0.34%, 1.00% and 1.18% on the same four rows. ss_3v0_0c was not
run.

The model's recovery figure is 13 to 19% above the transistors'. Its outputs have no rail limit: in the
overload frame at tt_3v3_27c they reach 3.65 and -0.35 V, where the transistors' stop at 3.24 and
0.00 V. In a scratch copy of the model's recovery deck at tt_3v3_27c with diodes (is=1e-9, n=0.3) from
each output to the rails, the model printed 0.47 mV. The model also equalizes 1.7 to 3.6 ns earlier
after clk rises than the transistors (half the overload difference gone 1.4 against 3.8 ns after the
clk source starts to rise at tt_3v3_27c): its ph1 follows clk through the fixed clock_delay of 0.5 ns,
which the bench does not fit, while in the pulse deck at tt_3v3_27c the transistors' eq crosses half
the supply 3.6 ns after the clk source starts to rise.

The first pulse deck named its node eq. In an ngspice expression eq is the equality operator, so
``wrdata v(eq)`` stopped with a syntax error; the deck's nodes are now equalize and equalizeb.

Model at gain 8
---------------

The model takes the stage's two range pins, range0 and range1, in the top cell's order, and latches two
bits as spice/rangelatch.sp does: bit4 (range0 or range1) and bit8 (range1), each through a master open
in phase 2 and a slave open in phase 1. bit4 ties the six-unit group to its output and bit8 the one-unit
group; rl4 (bit4 in phase 2) and rl8 (bit8 in phase 2) move each OTA figure from the gain-1 RL state
(low) through gain-4 amplify (high) to gain-8 amplify (top), as low + rl4 (high - low) + rl8 (top -
high), so every range resets on the low state as the stage does. The fixed unit (feedback_c), the one-unit
group (unit_group_c) and the six-unit group (group_c) are parameters of their own, and so are the couplings
of x to its own feedback output and to the other one (own_coupling_c, other_coupling_c): at gain 8 a
femtofarad of the first moves the gain by 1.3%.

The model bench fits the top state as the other two. The OTA alone runs in its third RL state
(rl_state 2 in benches/model_ota_dc.sp and model_ota_step.sp) for its DC transfer, slew currents, static
shape and input capacitance; the gain-8 loop of benches/stab.sp (range0=0, range1=1, as stab_g8 runs
it) gives its transconductance and two poles, in a half circuit with both groups tied to their output.
The bench then runs benches/settle_g4.sp with range1=1 and full_scale=0.149, the parameters of the rows
settle_g8 and stage_settle_g8, with both columns through the transistors and through the model, and
prints settle_error_g8_pct and stage_settle_error_g8_pct for the rows model_g8 and model_stage_g8 (10%,
every CI corner, in signoff/keacolumnamp.toml).

The network deck measures what the model carries at x, y and z from the cells, where estimates stood
before:

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - figure
     - how the network deck takes it
     - tt_3v3_27c
   * - feedback of gain 8, 4 and 1
     - from out, x held, three instances of capbank with the group selects of each range: the fixed
       unit, then with the one-unit group, then with both groups
     - 75.26, 150.51 and 602.0 fF
   * - load at x
     - x driven in gain 8, in and out held, less Cs and the fixed unit; with the open reset switch
       driven from its x end
     - 19.3 fF (20 fF estimated before)
   * - loads at y and z
     - each driven inside an instance whose four group switches are open, less its group's capacitor
     - 12.2 and 7.2 fF (15 fF estimated for y)
   * - coupling of x to the outputs
     - the top cell's capacitors from xp to outn and to outp, copied into the deck as the reset load is,
       each output driven apart; the open reset switch's part across adds to the first
     - 0.20 and 0.05 fF

measure.model copies the coupling only if xn couples to the outputs as xp does with them swapped, and
the bench stops if the array misses gain 8, 4 or 1 by more than 2%, if a node load lies outside 0.5 to
50 fF, or a coupling outside 0 to 5 fF. The deck's switches are instances of the stage's sizes, which a
test compares with capbank.sp and the top cell.

What failed while it was built, the last two in runs of ``signoff sim signoff/keacolumnamp.toml model``
at one corner:

- tests/test_model.py failed on the top cell's xdut line, twelve words with range0 and range1, which the
  model bench's copy of a settling deck refused: it counted eleven. It counts the pins now (PINS in
  measure/model.py, which a test compares with the top cell's and the model's port lists).
- The first copy of the coupling took every line between xp and outn, the reset switch among them. Its
  gates became floating nodes of the copied cell and coupled x to the output through the gate
  capacitance, so the deck read 1.11 fF against the top cell's 0.2 fF (tt_3v3_27c, schematic). Only
  capacitors are copied now; the open reset switch is measured apart, and its part across, under 1 aF,
  goes with the coupling.
- At ss_3v0_85c on the schematic the bench stopped on the OTA's static fit in the top state: the
  static current was missed by 11.3 uA rms, over its bound of 5% of the rising limit (10.6 uA). The fit
  had put the square law's vertex, where the output mirror is off, at gm e / 4 = 65 uA, at the falling
  limit of 58.4 uA itself, and the soft knee then held the model's falling current at 47.6 uA, 18%
  short; at tt_3v3_27c the same fit passed at 9.6 uA rms with the falling side 15% short. Gain 8's
  larger RL gives 1.8 to 2.5 mS, so the rising side asks for a fast expansion, and the fit bought it
  with the vertex. The fit now keeps the vertex at twice the falling limit or beyond
  (modelfit.VERTEX_MARGIN). On the same OTA runs at ss_3v0_85c the top state's falling current then
  reads 57.0 against 58.4 uA and the miss 3.1 uA rms, with 2.8% in the knee against 2.2%; on the
  schematic runs at tt_3v3_27c and ss_3v0_85c the gain-4 state's miss falls from 2.9 and 2.8 to 1.9 and
  1.8 uA rms, and the gain-1 state's fit is unchanged.

The figures below come from ``signoff sim signoff/keacolumnamp.toml model --corner CORNER`` at each CI
corner, with the ota core extracted from build/gds/ota.gds (``make gds`` after merging dd19b18, which sets
the drawn gain-8 segment at 34 um, two bars of 17 um a side) and the other blocks as schematics:
tt_3v3_27c and ss_3v0_85c on tree 7685c2d, ss_3v0_0c and ff_3v6_0c on tree 3e3e16a, which differs only
in a heading of these notes. Settling to 1 mV in ns, transistors / model:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - settle_g8
     - stage_settle_g8
     - model_g8
     - model_stage_g8
   * - tt_3v3_27c
     - 87.7 / 87.3
     - 45.0 / 45.5
     - 0.38%
     - 1.00%
   * - ss_3v0_85c
     - 114.2 / 113.8
     - 46.8 / 47.3
     - 0.37%
     - 1.02%
   * - ss_3v0_0c
     - 88.7 / 88.4
     - 47.3 / 47.8
     - 0.30%
     - 1.05%
   * - ff_3v6_0c
     - 72.9 / 72.5
     - 41.0 / 41.5
     - 0.46%
     - 1.11%

In the same runs model_g1 reads 0.46 to 0.66%, model_g4 0.31 to 0.46%, model_stage_g1 0.21 to 2.08%
(ss_3v0_0c) and model_stage_g4 0.003 to 0.41%, against 0.64, 0.43, 2.01 and 0.81% at worst on tree
3ec947e. The gain-8 loop fit is within 0.69 to 1.23%; the gain-8 loop of the stability deck has 84.4 deg
at tt_3v3_27c and 81.7 deg at ff_3v6_0c, and crosses over at 16.1 to 21.0 MHz against 24.1 to 30.5 MHz
at gain 4. With the ten times stronger column the full-scale gain-8 step overshoots by 1.78 mV on the
transistors and 1.66 mV on the model at tt_3v3_27c, 0.11 and 0.14 mV at ss_3v0_85c, 6.24 and 5.58 mV at
ss_3v0_0c and 2.42 and 2.27 mV at ff_3v6_0c, so both peaks of a run lie on the same side of the band;
with the specification's column neither overshoots by more than 0.04 mV.

The first runs of the four corners were made while the gain-8 segment's length was still being swept,
on the 45 um segment that e5e2a1a first drew (trees 9ff4fd0 and 61b27dc), and gave model_g8 0.30 to
0.42% and model_stage_g8 1.17 to 1.47%, with the transistors' stage_settle_g8 at 41.0 to 54.0 ns and
overshoots of the stage step up to 17.3 mV (ss_3v0_0c). On the schematic at tt_3v3_27c, before the fit's
bound, model_g8 and model_stage_g8 read 0.19 and 1.82%; ss_3v0_85c was not run on the schematic after
it.

The model bench at tt_3v3_27c on the extracted core, before gain 8 (tree f51686f) and after (tree
7685c2d), in ngspice's counts; its gain-8 part is one more loop run, the OTA decks' third RL state and
four settling runs:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - run
     - time points
     - iterations
     - analysis s
   * - before, tt_3v3_27c
     - 64980
     - 174265
     - 150
   * - after, tt_3v3_27c
     - 86727
     - 233579
     - 258
   * - after, ss_3v0_85c
     - 85464
     - 228834
     - 251
   * - after, ss_3v0_0c
     - 86317
     - 231761
     - 287
   * - after, ff_3v6_0c
     - 87477
     - 235701
     - 286

The time points and iterations grow by 33 and 34%. The seconds were counted with other ngspice runs
sharing the 8 cores (the before run was made on a lightly loaded machine: 164 s from start to end
against 281 s for the after run at tt_3v3_27c), so they compare less well than the counts. None
of these runs needed a second start of a static phase. On the 45 um segment one static start each at
ss_3v0_85c and ff_3v6_0c (gain 1 and gain 8) failed to find an operating point on the range latch's
master4, and the failed start cost about 120000 iterations and 210 s and no time point; the model's
gain-4 loop run took one such start at ss_3v0_85c in the CI run on tree b225f1f too.

``make linearity`` on tree 3e3e16a (extracted core with the drawn gain-8 segment of 34 um, the other
blocks as schematics, tt_3v3_27c) records gain 8 beside gains 1 and 4, with its full-scale gate step of
0.149 V from the gain-8 rows (build/linearity/linearity.txt):

======  ===========================  ======  ======  ============  ========
range   source                       levels  gain    deviation mV  % of fs
======  ===========================  ======  ======  ============  ========
g1      model                        64      0.9992  0.0027        0.00027
g1      model at the check levels    9       0.9992  0.0024        0.00024
g1      transistors                  9       0.9994  0.0025        0.00025
g4      model                        64      3.9933  0.0049        0.00049
g4      model at the check levels    9       3.9933  0.0041        0.00041
g4      transistors                  9       3.9944  0.0047        0.00047
g8      model                        64      7.9763  0.0065        0.00065
g8      model at the check levels    9       7.9763  0.0056        0.00056
g8      transistors                  9       7.9788  0.0065        0.00065
======  ===========================  ======  ======  ============  ========

At the check levels the model follows the transistors' bow within 0.9 uV at gain 8, and its gain is
0.032% under theirs. Gain 8 reads 0.27% under 8 on the transistors, of which the top cell's 0.15 fF net
coupling of x to the outputs takes 0.2%. Gain 4 reads 3.9944 on the transistors against 3.9983 on
tree 89bcc5f; the split of the fixed feedback pair lies between the two trees, and the cause was not run
apart. The run took 432483 time points, 1096619 iterations and 712 analysis seconds, 738 s from start to
end. The same record on tree 61b27dc, with the 45 um segment, gave gain 8 as 7.9794 on the transistors
and 7.9769 on the model, with deviations of 0.0063 mV on both, and gains 1 and 4 as here.

Transient step
--------------

Every transient deck ran ``tran 0.2n T uic``: the start-up decks and the switched run before each static
phase (measure.loopbench) 0.5 ns, the model's pulse deck 0.05 ns and its ota steps 0.1 ns, and the
clocking deck, alone, with a maximum step of 5 ns. ngspice takes no step longer than the print step
unless the fifth field of the line gives a maximum step, so most of each run was spent where nothing
moved. Each deck now has a maximum step (``tran 0.2n 1900n 0 0.5n uic``) chosen from a study at its
worst corner: the deck was run at a maximum step of 0.1 ns, at its step of the time, and at some of 0.3,
0.5, 1, 2 and 5 ns, and the chosen step moves no figure that a row reads from the 0.1 ns run by more than
1% of its value or 2% of the row's margin, whichever is larger. The print step is kept: ngspice writes every time
point it takes, so no script reads a grid of the print step, and the ``meas ... at=`` lines interpolate.

The study ran ``signoff sim`` at one corner in copies of tree 9b01859 in which only the transient lines
were changed, so its figures come from the schematic with the ota core extracted, as ``signoff sim``
gives them here. The offset decks ran two mismatch samples, the fewest that ``signoff sim`` takes, and
their rows are the sigma of 30 at tt_3v3_27c. Time points, iterations and CPU seconds are the sums of
ngspice's ``rusage all`` over the run (CPU seconds on a shared machine, two runs at a time); for the
loop benches they count the switched runs alone, which are all that the step changes.

The worst corners: ss_3v0_85c for the settling decks (settle_g1 174.8 ns of 250, stage_settle_g1
49.0 ns of 100), gain, the frame error, recovery and memory (recovery_g4 and memory_g4 are missed there)
and the model (model_stage_g1 1.94% of 10); tt_3v3_27c for offset and supply, whose rows are judged
there only; ff_3v6_0c for the device voltages, furthest over their bar, for clocking, whose equalizing
pulse is narrowest there against its 5 ns floor (6.1 ns), and for the switched run of the loop benches,
where op_check has the least margin (stab_g1, 5.35 mV of 10); ss_3v0_0c for the start-up decks, which
take the most frames there.

The chosen steps, with the time points of each deck's run at its worst corner before and after, and the
figure that moved most against what is allowed (1% of its value or 2% of its row's margin):

.. list-table::
   :header-rows: 1

   * - deck
     - worst corner
     - step before, ns
     - chosen, ns
     - time points before
     - time points chosen
     - largest move against 0.1 ns
   * - settle_g1
     - ss_3v0_85c
     - 0.2
     - 0.3
     - 10738
     - 7713
     - time_ns +0.001 ns, tolerance 1.75 ns
   * - settle_g1, column_scale=10
     - ss_3v0_85c
     - 0.2
     - 0.3
     - 10743
     - 7734
     - time_ns +0.0963 ns, tolerance 1.02 ns
   * - settle_g4
     - ss_3v0_85c
     - 0.2
     - 0.5
     - 10728
     - 5291
     - time_ns -0.019 ns, tolerance 2.35 ns
   * - settle_g4, column_scale=10
     - ss_3v0_85c
     - 0.2
     - 0.5
     - 10747
     - 5321
     - time_ns -0.115 ns, tolerance 1.21 ns
   * - gain
     - ss_3v0_85c
     - 0.2
     - 5
     - 9671
     - 2623
     - error_g4_pct +0.0029 %, tolerance 0.0187 %
   * - offset_g1, sample 1
     - tt_3v3_27c
     - 0.2
     - 5
     - 7350
     - 2004
     - input_mv -8.3e-05 mV, tolerance 0.037 mV
   * - offset_g1, sample 2
     - tt_3v3_27c
     - 0.2
     - 5
     - 7350
     - 2033
     - input_mv +0.000177 mV, tolerance 0.0219 mV
   * - offset_g4, sample 1
     - tt_3v3_27c
     - 0.2
     - 5
     - 7350
     - 2004
     - input_mv -0.000136 mV, tolerance 0.0425 mV
   * - offset_g4, sample 2
     - tt_3v3_27c
     - 0.2
     - 5
     - 7321
     - 2014
     - input_mv +0.000215 mV, tolerance 0.0407 mV
   * - supply
     - tt_3v3_27c
     - 0.2
     - 5
     - 9940
     - 2864
     - idd_ua +0.0035 uA, tolerance 2.31 uA
   * - frame
     - ss_3v0_85c
     - 0.2
     - 2
     - 14686
     - 4741
     - error3_pct +0.00656 %, tolerance 0.0398 %
   * - frame, adc_open=1
     - ss_3v0_85c
     - 0.2
     - 2
     - 14920
     - 4960
     - error3_pct +0.00702 %, tolerance 0.0384 %
   * - frame, device voltages
     - ff_3v6_0c
     - 0.2
     - 2
     - 15217
     - 5015
     - device_max_v -2e-05 V, tolerance 0.0366 V
   * - frame, device voltages, adc_open=1
     - ff_3v6_0c
     - 0.2
     - 2
     - 15517
     - 5383
     - device_max_v +2e-05 V, tolerance 0.0367 V
   * - clocking
     - ff_3v6_0c
     - 5
     - 5
     - 20519
     - 20519
     - eq_width_ns -0.00237 ns, tolerance 0.061 ns
   * - startup
     - ss_3v0_0c
     - 0.5
     - 5
     - 44951
     - 22012
     - frames +0, tolerance 0.24
   * - startup_slow
     - ss_3v0_0c
     - 0.5
     - 5
     - 40270
     - 17640
     - frames +0, tolerance 0.34
   * - recovery_g4
     - ss_3v0_85c
     - 0.2
     - 0.5
     - 17008
     - 9188
     - error_mv -0.01 mV, tolerance 0.0306 mV
   * - memory_g1
     - ss_3v0_85c
     - 0.2
     - 0.5
     - 16967
     - 9142
     - error_mv -0.00476 mV, tolerance 0.00888 mV
   * - memory_g4
     - ss_3v0_85c
     - 0.2
     - 0.5
     - 16943
     - 9117
     - error_mv -0.00406 mV, tolerance 0.0111 mV
   * - switched run, stab_g1
     - ff_3v6_0c
     - 0.5
     - 0.5
     - 3145
     - 3145
     - op_error_mv -0.00317 mV, tolerance 0.0931 mV
   * - switched run, stab_g4
     - ff_3v6_0c
     - 0.5
     - 0.5
     - 3158
     - 3158
     - op_error_mv +0.00325 mV, tolerance 0.0936 mV
   * - switched runs, stab_reset
     - ff_3v6_0c
     - 0.5
     - 0.5
     - 12897
     - 12897
     - op_error_mv -5e-05 mV, tolerance 0.178 mV
   * - switched runs, stab_cm
     - ff_3v6_0c
     - 0.5
     - 0.5
     - 12748
     - 12748
     - op_error_mv -0.00317 mV, tolerance 0.0931 mV
   * - switched runs, noise_g4
     - ff_3v6_0c
     - 0.5
     - 0.5
     - 6349
     - 6349
     - op_error_mv -0.00695 mV, tolerance 0.0952 mV
   * - model
     - ss_3v0_85c
     - each deck's
     - each deck's
     - 139178
     - 71856
     - stage_settle_error_g1_pct -0.0982 %, tolerance 0.16 %

The choices, from the tables below:

- The recovery and memory figures fall as the step grows, by 1.2 to 2.0% at 1 ns and by 23 to 36% at
  5 ns, where memory_g4 would read 0.82 mV and meet a row that it misses. Their decks took 0.5 ns, which
  moved memory_g1, the nearest to its tolerance, by 0.005 mV against 0.009 mV allowed; with the 75 fF
  unit they take 1 ns (below).
- The settling time with the strong column moves by 1.0 ns at 1 ns (stage_settle_g1, 1.02 ns allowed)
  and by 2.9 ns at 2 ns; at 0.5 ns it moves by 0.27 ns. The model bench runs the same decks with the
  transistors and with the model and compares the two times, and there 0.5 ns moved model_stage_g1 by
  0.28 points against 0.16 allowed (a whole spec run on tree 4dd1452). settle_g1 takes 0.3 ns, which
  moves it by 0.10 points, and settle_g4 0.5 ns.
- The per-frame errors of the frame deck move by up to 0.034 points at 5 ns against 0.038 allowed; the
  deck takes 2 ns, at which they move by 0.007 points and the device voltages by under 1 mV.
- gain, offset, supply and the two start-up decks take 5 ns: their figures move by a sixth of what is
  allowed or less, and the start-up decks count the same frames at every step.
- clocking keeps its 5 ns: shorter steps cost it more time points (28712 at 1 ns against 20519), and a
  10 ns step stopped two corners on 'timestep too small' (Clock generator and range latch).
- The switched run before each static phase (measure.loopbench) keeps its 0.5 ns. Its figures allow
  2 ns at ff_3v6_0c (op_error_mv moves by 0.03 mV against 0.09 mV allowed, 0.18 mV at 5 ns), but in the
  whole spec run at 2 ns the gain-4 static deck found no operating point at tt_3v3_27c, in stab_g4 and
  in the model's loop fit, also on the second try with the range latch free; from a run at 0.1 ns the
  linearity bench's fit failed the same way. The static phase's Newton depends on where the switched
  run leaves the nodes, and only 0.5 ns had run clean at every CI corner. With the third start of the
  static phase it takes 2 ns (below).
- The model's pulse and ota step decks were run by hand with ngspice on the decks that the model bench
  wrote at ss_3v0_85c, with only the transient line changed: at 1 ns the equalizing pulse reads
  10.402 ns against 10.411 ns at 0.1 ns and 10.412 ns at its 0.05 ns, and the slew currents, read over
  40 ns of steady slewing, move by under 0.001%. Both take 1 ns (1620 and 969 time points against 11527
  and 8064).

With the 75 fF unit (Input capacitance) the whole run on tree c76d675 (the clean-clone CI run of Results
on the extracted core) counted 1313365 transient time points against 2431919 on tree d72b764 before
the steps, 54%. Two decks were studied again on that unit. The recovery and memory decks ran at
ss_3v0_85c at 0.1, 0.2, 0.5 and 1 ns; 1 ns moves each figure by less than 2% of its row's margin, and
their runs take 6600 time points against 9150 at 0.5 ns and 30250 at 0.1 ns:

.. list-table:: ss_3v0_85c, 75 fF unit, copies of tree c76d675 with the transient lines changed
   :header-rows: 1

   * - row
     - 0.1 ns
     - 0.2 ns
     - 0.5 ns
     - 1 ns, chosen
     - allowed move
   * - recovery_g4
     - 0.4829 mV
     - 0.4825 mV
     - 0.4799 mV
     - 0.4713 mV
     - 0.030 mV
   * - memory_g1
     - 0.1072 mV
     - 0.1070 mV
     - 0.1063 mV
     - 0.1040 mV
     - 0.018 mV
   * - memory_g4
     - 0.1840 mV
     - 0.1839 mV
     - 0.1829 mV
     - 0.1796 mV
     - 0.016 mV

The loop benches and noise_g4 ran with the switched run at 2 ns at the four CI corners. Every static
deck found its operating point; stab_g4 at tt_3v3_27c took the third start, with the clock generator's
nodes from the switched run (measure.loopbench, ``--hold``), and at ss_3v0_0c the second. Every phase
margin and noise_g4 came out as at 0.5 ns to the printed digits, and the op_check rows moved by 0.02 to
0.05 mV against the 0.09 mV that 2% of their least margin allows (op_check_g1 5.39 against 5.35 mV at
ff_3v6_0c). The switched runs take 40% fewer time points, 140549 for the five benches against 220823.
The switched run now takes 2 ns.

The sparser data is read correctly. Each script was run again on the 0.1 ns data taken at the time points
of the run at the chosen step: measure.settling gives the same time within 0.01 ns, measure.frame the
same errors within 0.00003 points, measure.stress device_max_v within 0.4 mV at 2 ns (2.4 mV at 5 ns),
and measure.recovery and measure.startup the same figures. The moves in the tables come from the
simulation, not from the reading.

Each deck's figures and cost at 0.1 ns, at its step before the study and at the chosen step. A deck that
runs at two conditions (column_scale, adc_open) or samples has a line for each run. The loop benches
count their switched runs alone, and the model bench all its runs, the transistors' and the model's
settling and recovery runs included. settle_g1's runs at 0.3 ns come from a copy of tree 4dd1452 with
only the settling decks changed, and the model's run at the chosen steps from tree 3f637b0:

.. list-table::
   :header-rows: 1

   * - deck
     - maximum step, ns
     - figures
     - time points
     - iterations
     - CPU s
   * - settle_g1
     - 0.1
     - time_ns 174.77 ns
     - 19916
     - 43522
     - 55.3
   * - settle_g1
     - 0.2 (before)
     - time_ns 174.78 ns
     - 10738
     - 24784
     - 33.1
   * - settle_g1
     - 0.3 (chosen)
     - time_ns 174.77 ns
     - 7713
     - 18641
     - 24.5
   * - settle_g1, column_scale=10
     - 0.1
     - time_ns 49.038 ns
     - 19923
     - 43318
     - 55.5
   * - settle_g1, column_scale=10
     - 0.2 (before)
     - time_ns 49.078 ns
     - 10743
     - 24652
     - 35.2
   * - settle_g1, column_scale=10
     - 0.3 (chosen)
     - time_ns 49.134 ns
     - 7734
     - 18578
     - 24.5
   * - settle_g4
     - 0.1
     - time_ns 132.53 ns
     - 19923
     - 43248
     - 56.7
   * - settle_g4
     - 0.2 (before)
     - time_ns 132.53 ns
     - 10728
     - 24578
     - 33.6
   * - settle_g4
     - 0.5 (chosen)
     - time_ns 132.51 ns
     - 5291
     - 13575
     - 17.0
   * - settle_g4, column_scale=10
     - 0.1
     - time_ns 39.739 ns
     - 19941
     - 43274
     - 54.0
   * - settle_g4, column_scale=10
     - 0.2 (before)
     - time_ns 39.727 ns
     - 10747
     - 24626
     - 37.0
   * - settle_g4, column_scale=10
     - 0.5 (chosen)
     - time_ns 39.624 ns
     - 5321
     - 13680
     - 16.6
   * - gain
     - 0.1
     - error_g4_pct 0.06506 %
     - 17250
     - 38844
     - 54.2
   * - gain
     - 0.2 (before)
     - error_g4_pct 0.064997 %
     - 9671
     - 23466
     - 33.0
   * - gain
     - 5 (chosen)
     - error_g4_pct 0.067958 %
     - 2623
     - 9228
     - 12.2
   * - offset_g1, sample 1
     - 0.1
     - input_mv 1.1512 mV
     - 13102
     - 29531
     - 37.4
   * - offset_g1, sample 1
     - 0.2 (before)
     - input_mv 1.1512 mV
     - 7350
     - 17846
     - 22.7
   * - offset_g1, sample 1
     - 5 (chosen)
     - input_mv 1.1511 mV
     - 2004
     - 7020
     - 8.6
   * - offset_g1, sample 2
     - 0.1
     - input_mv -2.1898 mV
     - 13081
     - 29455
     - 38.6
   * - offset_g1, sample 2
     - 0.2 (before)
     - input_mv -2.1898 mV
     - 7350
     - 17845
     - 22.4
   * - offset_g1, sample 2
     - 5 (chosen)
     - input_mv -2.1896 mV
     - 2033
     - 7124
     - 9.0
   * - offset_g4, sample 1
     - 0.1
     - input_mv -0.87255 mV
     - 13106
     - 29552
     - 40.5
   * - offset_g4, sample 1
     - 0.2 (before)
     - input_mv -0.87255 mV
     - 7350
     - 17850
     - 22.1
   * - offset_g4, sample 1
     - 5 (chosen)
     - input_mv -0.87269 mV
     - 2004
     - 7028
     - 11.0
   * - offset_g4, sample 2
     - 0.1
     - input_mv 0.9636 mV
     - 13084
     - 29476
     - 37.3
   * - offset_g4, sample 2
     - 0.2 (before)
     - input_mv 0.9636 mV
     - 7321
     - 17770
     - 25.0
   * - offset_g4, sample 2
     - 5 (chosen)
     - input_mv 0.96382 mV
     - 2014
     - 7046
     - 8.5
   * - supply
     - 0.1
     - idd_ua 184.72 uA
     - 17584
     - 40432
     - 53.5
   * - supply
     - 0.2 (before)
     - idd_ua 184.72 uA
     - 9940
     - 24680
     - 31.6
   * - supply
     - 5 (chosen)
     - idd_ua 184.72 uA
     - 2864
     - 10153
     - 13.5
   * - frame
     - 0.1
     - error_pct 0.075964 %; error1_pct 0.055489 %; error3_pct -0.010407 %
     - 26092
     - 61812
     - 83.5
   * - frame
     - 0.2 (before)
     - error_pct 0.075964 %; error1_pct 0.055573 %; error3_pct -0.010295 %
     - 14686
     - 37313
     - 51.2
   * - frame
     - 2 (chosen)
     - error_pct 0.075963 %; error1_pct 0.057169 %; error3_pct -0.003843 %
     - 4741
     - 15884
     - 24.5
   * - frame, adc_open=1
     - 0.1
     - error_pct 0.080156 %; error1_pct 0.0055003 %; error3_pct -0.080156 %
     - 26256
     - 62967
     - 82.4
   * - frame, adc_open=1
     - 0.2 (before)
     - error_pct 0.079992 %; error1_pct 0.0055725 %; error3_pct -0.079992 %
     - 14920
     - 38415
     - 51.5
   * - frame, adc_open=1
     - 2 (chosen)
     - error_pct 0.07751 %; error1_pct 0.008579 %; error3_pct -0.073135 %
     - 4960
     - 16630
     - 23.7
   * - frame, device voltages
     - 0.1
     - device_max_v 3.6647 V
     - 26732
     - 62681
     - 86.1
   * - frame, device voltages
     - 0.2 (before)
     - device_max_v 3.6647 V
     - 15217
     - 38415
     - 51.3
   * - frame, device voltages
     - 2 (chosen)
     - device_max_v 3.6646 V
     - 5015
     - 16679
     - 22.8
   * - frame, device voltages, adc_open=1
     - 0.1
     - device_max_v 3.6652 V
     - 26998
     - 64014
     - 84.5
   * - frame, device voltages, adc_open=1
     - 0.2 (before)
     - device_max_v 3.6643 V
     - 15517
     - 39728
     - 53.9
   * - frame, device voltages, adc_open=1
     - 2 (chosen)
     - device_max_v 3.6653 V
     - 5383
     - 17920
     - 24.1
   * - clocking
     - 0.1
     - failures 0; eq_width_ns 6.0975 ns; gap_ns 1.5512 ns
     - 125263
     - 283777
     - 365.2
   * - clocking
     - 5 (before, chosen)
     - failures 0; eq_width_ns 6.0951 ns; gap_ns 1.5514 ns
     - 20519
     - 72151
     - 92.8
   * - startup
     - 0.1
     - frames 13
     - 151851
     - 343276
     - 442.1
   * - startup
     - 0.5 (before)
     - frames 13
     - 44951
     - 124818
     - 173.0
   * - startup
     - 5 (chosen)
     - frames 13
     - 22012
     - 79197
     - 98.5
   * - startup_slow
     - 0.1
     - frames 8
     - 147402
     - 326720
     - 430.7
   * - startup_slow
     - 0.5 (before)
     - frames 8
     - 40270
     - 107689
     - 147.9
   * - startup_slow
     - 5 (chosen)
     - frames 8
     - 17640
     - 63868
     - 79.7
   * - recovery_g4
     - 0.1
     - error_mv 3.056 mV
     - 30276
     - 70009
     - 89.6
   * - recovery_g4
     - 0.2 (before)
     - error_mv 3.0543 mV
     - 17008
     - 42338
     - 56.4
   * - recovery_g4
     - 0.5 (chosen)
     - error_mv 3.046 mV
     - 9188
     - 25872
     - 35.2
   * - memory_g1
     - 0.1
     - error_mv 0.88796 mV
     - 30207
     - 68782
     - 85.7
   * - memory_g1
     - 0.2 (before)
     - error_mv 0.88714 mV
     - 16967
     - 41721
     - 59.8
   * - memory_g1
     - 0.5 (chosen)
     - error_mv 0.8832 mV
     - 9142
     - 25619
     - 36.2
   * - memory_g4
     - 0.1
     - error_mv 1.1093 mV
     - 30222
     - 68200
     - 84.6
   * - memory_g4
     - 0.2 (before)
     - error_mv 1.1087 mV
     - 16943
     - 41140
     - 56.5
   * - memory_g4
     - 0.5 (chosen)
     - error_mv 1.1053 mV
     - 9117
     - 25215
     - 31.1
   * - switched run, stab_g1
     - 0.1
     - op_error_mv 5.3459 mV; pm_deg 84.805 deg
     - 9977
     - 22761
     - 29.6
   * - switched run, stab_g1
     - 0.5 (before, chosen)
     - op_error_mv 5.3428 mV; pm_deg 84.805 deg
     - 3145
     - 8878
     - 10.8
   * - switched run, stab_g4
     - 0.1
     - op_error_mv 5.3223 mV; pm_deg 81.431 deg
     - 9993
     - 22854
     - 30.6
   * - switched run, stab_g4
     - 0.5 (before, chosen)
     - op_error_mv 5.3256 mV; pm_deg 81.431 deg
     - 3158
     - 8932
     - 11.5
   * - switched runs, stab_reset
     - 0.1
     - op_error_mv 1.0884 mV; pm_deg 66.054 deg
     - 40133
     - 92110
     - 121.4
   * - switched runs, stab_reset
     - 0.5 (before, chosen)
     - op_error_mv 1.0884 mV; pm_deg 66.054 deg
     - 12897
     - 36621
     - 47.5
   * - switched runs, stab_cm
     - 0.1
     - op_error_mv 5.3459 mV; pm_deg 95.131 deg
     - 40027
     - 91689
     - 130.4
   * - switched runs, stab_cm
     - 0.5 (before, chosen)
     - op_error_mv 5.3428 mV; pm_deg 95.131 deg
     - 12748
     - 36128
     - 49.1
   * - switched runs, noise_g4
     - 0.1
     - op_error_mv 5.2422 mV; input_uvrms 143.53 uV
     - 20037
     - 45762
     - 59.7
   * - switched runs, noise_g4
     - 0.5 (before, chosen)
     - op_error_mv 5.2352 mV; input_uvrms 143.53 uV
     - 6349
     - 17907
     - 25.6
   * - model
     - 0.1
     - settle_error_g1_pct 0.46081 %; stage_settle_error_g1_pct 1.9758 %; settle_error_g4_pct 0.29085 %; stage_settle_error_g4_pct 0.6536 %; equalizer_pulse_ns 10.411 ns
     - 248958
     - 558172
     - 428.2
   * - model
     - each deck's step before
     - settle_error_g1_pct 0.45387 %; stage_settle_error_g1_pct 1.9358 %; settle_error_g4_pct 0.28913 %; stage_settle_error_g4_pct 0.65003 %; equalizer_pulse_ns 10.412 ns
     - 139178
     - 333508
     - 254.6
   * - model
     - each deck's chosen step
     - settle_error_g1_pct 0.44486 %; stage_settle_error_g1_pct 1.8776 %; settle_error_g4_pct 0.27333 %; stage_settle_error_g4_pct 0.62757 %; equalizer_pulse_ns 10.402 ns
     - 71856
     - 195854
     - 173.1

The other steps tried. The 2 ns runs of stab_reset, stab_cm and noise_g4, and the model's run with
settle_g1 at 0.5 ns and the switched runs at 2 ns, come from the whole spec run on tree 4dd1452 below:

.. list-table::
   :header-rows: 1

   * - deck
     - maximum step, ns
     - figures
     - time points
   * - settle_g1
     - 0.5
     - time_ns 174.76 ns
     - 5298
   * - settle_g1
     - 1
     - time_ns 174.7 ns
     - 3522
   * - settle_g1
     - 2
     - time_ns 174.47 ns
     - 2618
   * - settle_g1
     - 5
     - time_ns 172.46 ns
     - 2108
   * - settle_g1, column_scale=10
     - 0.5
     - time_ns 49.31 ns
     - 5324
   * - settle_g1, column_scale=10
     - 1
     - time_ns 49.997 ns
     - 3521
   * - settle_g1, column_scale=10
     - 2
     - time_ns 51.932 ns
     - 2642
   * - settle_g1, column_scale=10
     - 5
     - time_ns 54.326 ns
     - 2151
   * - settle_g4
     - 1
     - time_ns 132.43 ns
     - 3517
   * - settle_g4
     - 2
     - time_ns 132.08 ns
     - 2616
   * - settle_g4
     - 5
     - time_ns 129.84 ns
     - 2110
   * - settle_g4, column_scale=10
     - 1
     - time_ns 39.169 ns
     - 3538
   * - settle_g4, column_scale=10
     - 2
     - time_ns 36.901 ns
     - 2638
   * - settle_g4, column_scale=10
     - 5
     - time_ns 34.096 ns
     - 2134
   * - gain
     - 1
     - error_g4_pct 0.065025 %
     - 3755
   * - gain
     - 2
     - error_g4_pct 0.065418 %
     - 3020
   * - offset_g1, sample 1
     - 1
     - input_mv 1.1512 mV
     - 2874
   * - offset_g1, sample 1
     - 2
     - input_mv 1.1512 mV
     - 2313
   * - offset_g1, sample 2
     - 1
     - input_mv -2.1898 mV
     - 2876
   * - offset_g1, sample 2
     - 2
     - input_mv -2.1898 mV
     - 2316
   * - offset_g4, sample 1
     - 1
     - input_mv -0.87256 mV
     - 2873
   * - offset_g4, sample 1
     - 2
     - input_mv -0.87257 mV
     - 2335
   * - offset_g4, sample 2
     - 1
     - input_mv 0.96361 mV
     - 2852
   * - offset_g4, sample 2
     - 2
     - input_mv 0.96364 mV
     - 2321
   * - supply
     - 1
     - idd_ua 184.72 uA
     - 4001
   * - supply
     - 2
     - idd_ua 184.73 uA
     - 3248
   * - frame
     - 1
     - error_pct 0.075964 %; error1_pct 0.055983 %; error3_pct -0.0086441 %
     - 5829
   * - frame
     - 5
     - error_pct 0.075961 %; error1_pct 0.065022 %; error3_pct 0.022645 %
     - 4150
   * - frame, adc_open=1
     - 1
     - error_pct 0.078176 %; error1_pct 0.0063544 %; error3_pct -0.078176 %
     - 6035
   * - frame, adc_open=1
     - 5
     - error_pct 0.077507 %; error1_pct 0.022797 %; error3_pct -0.045955 %
     - 4371
   * - frame, device voltages
     - 1
     - device_max_v 3.6646 V
     - 6144
   * - frame, device voltages
     - 5
     - device_max_v 3.6646 V
     - 4453
   * - frame, device voltages, adc_open=1
     - 1
     - device_max_v 3.6652 V
     - 6472
   * - frame, device voltages, adc_open=1
     - 5
     - device_max_v 3.664 V
     - 4797
   * - clocking
     - 1
     - failures 0; eq_width_ns 6.0945 ns; gap_ns 1.5523 ns
     - 28712
   * - clocking
     - 2
     - failures 0; eq_width_ns 6.0951 ns; gap_ns 1.5519 ns
     - 23400
   * - startup
     - 1
     - frames 13
     - 32110
   * - startup
     - 2
     - frames 13
     - 25678
   * - startup_slow
     - 1
     - frames 8
     - 27536
   * - startup_slow
     - 2
     - frames 8
     - 21213
   * - recovery_g4
     - 1
     - error_mv 3.02 mV
     - 6644
   * - recovery_g4
     - 2
     - error_mv 2.911 mV
     - 5353
   * - recovery_g4
     - 5
     - error_mv 2.3582 mV
     - 4692
   * - memory_g1
     - 1
     - error_mv 0.87066 mV
     - 6578
   * - memory_g1
     - 2
     - error_mv 0.82332 mV
     - 5309
   * - memory_g1
     - 5
     - error_mv 0.56793 mV
     - 4609
   * - memory_g4
     - 1
     - error_mv 1.0946 mV
     - 6592
   * - memory_g4
     - 2
     - error_mv 1.0557 mV
     - 5321
   * - memory_g4
     - 5
     - error_mv 0.8179 mV
     - 4593
   * - switched run, stab_g1
     - 1
     - op_error_mv 5.3547 mV; pm_deg 84.805 deg
     - 2299
   * - switched run, stab_g1
     - 2
     - op_error_mv 5.3778 mV; pm_deg 84.805 deg
     - 1903
   * - switched run, stab_g1
     - 5
     - op_error_mv 5.521 mV; pm_deg 84.805 deg
     - 1694
   * - switched run, stab_g4
     - 1
     - op_error_mv 5.315 mV; pm_deg 81.431 deg
     - 2309
   * - switched run, stab_g4
     - 2
     - op_error_mv 5.3499 mV; pm_deg 81.431 deg
     - 1917
   * - switched run, stab_g4
     - 5
     - op_error_mv 5.499 mV; pm_deg 81.431 deg
     - 1705
   * - switched runs, stab_reset
     - 2
     - op_error_mv 1.0512 mV; pm_deg 66.054 deg
     - 7937
   * - switched runs, stab_cm
     - 2
     - op_error_mv 5.3778 mV; pm_deg 95.131 deg
     - 7799
   * - switched runs, noise_g4
     - 2
     - op_error_mv 5.2633 mV; input_uvrms 143.53 uV
     - 3865
   * - model
     - settle_g1 at 0.5, switched runs at 2 (whole run)
     - settle_error_g1_pct 0.44329 %; stage_settle_error_g1_pct 1.6985 %; settle_error_g4_pct 0.27333 %; stage_settle_error_g4_pct 0.62757 %; equalizer_pulse_ns 10.402 ns
     - 59671

The model's own decks, run by hand from the model bench's decks at ss_3v0_85c (the ota step deck's
time points and iterations count all its analyses; its transient steps alone change):

.. list-table::
   :header-rows: 1

   * - deck
     - maximum step, ns
     - figures
     - time points
     - iterations
     - CPU s
   * - model_equalizer
     - 0.1
     - equalizing pulse 10.411 ns
     - 6206
     - 14618
     - 4.0
   * - model_equalizer
     - 0.05 (today)
     - equalizing pulse 10.412 ns
     - 11527
     - 25292
     - 7.0
   * - model_equalizer
     - 1 (chosen)
     - equalizing pulse 10.402 ns
     - 1620
     - 5154
     - 1.6
   * - model_ota_step
     - 0.1 (today)
     - slew currents 78.877 and 45.233 uA (RL low), 159.883 and 57.998 uA (RL high)
     - 8064
     - 20342
     - 14.7
   * - model_ota_step
     - 1 (chosen)
     - slew currents 78.877 and 45.233 uA (RL low), 159.883 and 57.998 uA (RL high)
     - 969
     - 5716
     - 3.5

measure/linearity.py's sequence runs (``make linearity``, outside CI) keep their 0.5 ns. Its deviations
from the best straight line are a few microvolts, and at 2 ns they fall by 5 to 8%, while at 0.5 ns they
are within 0.6% of a 0.1 ns run; the gains do not move. The 0.1 ns run is on tree 9b01859 with only the
linearity line changed (at 0.1 ns in every deck the fit's gain-4 static deck found no operating point),
the 0.5 and 2 ns runs on tree 3f637b0, at tt_3v3_27c:

.. list-table::
   :header-rows: 1

   * - maximum step, ns
     - deviation, gain 1, model / transistors, uV
     - deviation, gain 4, model / transistors, uV
     - gain 1, gain 4, transistors
     - time points
     - iterations
     - CPU s
   * - 0.1
     - 7.89 / 4.64
     - 16.73 / 18.12
     - 0.99960, 3.99819
     - 838256
     - 1887270
     - 606.7
   * - 0.5 (before, kept)
     - 7.84 / 4.61
     - 16.69 / 18.04
     - 0.99960, 3.99819
     - 293363
     - 761738
     - 368.0
   * - 2
     - 7.41 / 4.29
     - 16.34 / 17.17
     - 0.99960, 3.99819
     - 219362
     - 612210
     - 328.4

The chosen steps were first run together in ``signoff run signoff/keacolumnamp.toml --only spec`` on tree
4dd1452, two runs at a time, with settle_g1 at 0.5 ns and the switched runs at 2 ns: 139 runs, 906144
transient time points, 3587760 iterations and 4813 CPU seconds. The frame bench ran the frame deck twice
a corner, with the ADC switch closed and open, and judged function_tt, function, function_adc_open,
and device_voltage, then split in two rows, from those eight runs. device_voltage is one row again, at
adc_open 0 and 1, so that it stays the release's only open row; signoff keys a run by the settings of its
row, so the frame deck now runs three times a corner, once for function's plain run and once for each
ADC state. Every other row met or missed as in the
README's table, but stab_g4 and the model bench found no static operating point of the gain-4 loop at
tt_3v3_27c, so that pm_g4, op_check_g4 and the four model rows had no figure there, and model_stage_g1
moved by 0.28 points at ss_3v0_85c. Tree 3f637b0 puts the switched runs back at 0.5 ns and settle_g1
at 0.3 ns. On it ``signoff sim`` ran stab_g4 at tt_3v3_27c (84.98 deg, 2.74 mV), settle_g1 with both
columns at tt_3v3_27c, ss_3v0_0c and ff_3v6_0c (ss_3v0_85c is in the tables, from the same deck), and
the model bench at every corner, all clean; the model's figures at ss_3v0_85c in the tables are from
that run. The other benches run the same decks in both trees. The whole spec check was not run again on
tree 3f637b0, nor before the study in this work, and the planted faults and the crossings were not run
at the new steps. Counting each deck's run at its worst corner once for every run that ``signoff run``
makes of it (30 samples for each offset row, the stress bench's eight runs before), the spec check's
transient time points fall from about 2.26 million to about 1.09 million, 48%; the static and ac runs
of the loop benches are left out of both.

The offset rows still run two decks of 30 samples each. One run with the range changed between frames
would print both figures, but the locked rows read them as offset_g1.input_mv and offset_g4.input_mv,
figures of two benches, and signoff's benches share no results, so no one run can serve both rows. The
two decks were not merged and no merged run was made.

Gain 8
------

Gain 8 is range code 1x (range1 high). Cf is then the fixed unit xcf1 alone, 75.3 fF, the one-unit
group z and the six-unit group y are idle with both plates at their output, and in amplify the third
RL segment is in. The gain-8 rows run on the decks of the other ranges, which take the range code
(``range0``, ``range1``), the gate step of a full-scale frame (``full_scale``, 0.149 V for 125 mV at the
pins) and, in the gain and offset decks, the nominal gain (``nominal_gain``, 8 for code 1x, 4 for 01 and
1 for 00 unless a run sets it). A row picks the gain-8 runs with ``at``, as stage_settle_g4 does with
the column. noise_g8 is a bench of its own on benches/noise_g4.sp, since measure.noise takes the gain
as an argument.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - bench
     - parameters
     - figure
   * - gain_error_g8
     - 1 % max
     - gain
     - range1=1, full_scale=0.149
     - gain.error_g8_pct
   * - offset_g8
     - 3 mV max, sigma of 30 samples at tt_3v3_27c
     - offset_g4
     - range1=1
     - offset_g4.input_mv
   * - noise_g8
     - 250 uV max
     - noise_g8
     - range1=1 in both static phases and the injection transient, ``--gain 8``
     - noise_g8.input_uvrms
   * - op_check_noise_g8
     - 10 mV max
     - noise_g8
     - as noise_g8
     - noise_g8.op_error_mv
   * - recovery_g8
     - 2 mV max
     - recovery_g4
     - range1=1, full_scale=0.149 (overload 0.596 V at the gate, 500 mV at the pin)
     - recovery_g4.error_mv
   * - memory_g8
     - 1 mV max
     - memory_g4
     - range1=1, full_scale=0.149
     - memory_g4.error_mv
   * - pm_reset, op_check_reset
     - 45 deg min, 10 mV max
     - stab_reset
     - variants g8_adc and g8_open added
     - stab_reset.pm_deg, stab_reset.op_error_mv
   * - pm_cm, op_check_cm
     - 45 deg min, 10 mV max
     - stab_cm
     - variants g8_amplify, g8_reset and g8_reset_open added
     - stab_cm.pm_deg, stab_cm.op_error_mv
   * - function, function_tt, function_adc_open
     - 2 % max
     - frame
     - two gain-8 frames and a range change into and out of gain 8 in the sequence
     - frame.error_pct

settle_g8, settle_g8_stretch and stage_settle_g8 read settle_g4.time_ns at range1=1 and
full_scale=0.149, and pm_g8 and op_check_g8 the bench stab_g8; they are not part of this record.

Runs and rows
~~~~~~~~~~~~~

signoff gives a row with ``at`` only the runs of its own parameters, and a row without ``at`` only the
bench's plain run. ``signoff sim signoff/keacolumnamp.toml settle_g4 --corner tt_3v3_27c --schematic``
on tree 5a12f18 ran the bench four times, plain, with column_scale=10, at the gain-8 code and full scale,
and at both; settle_g4 read 83.3 ns from the plain run while the gain-8 run gave 85.0 ns, which would
have been its worst, and settle_g8 read 85.0 ns from the gain-8 run alone. The gain, recovery and
memory benches at tt_3v3_27c on the schematic showed the same: gain_error_g4 0.167% from the plain run
and gain_error_g8 0.288% from its own. A run with ``--at`` is different: every row of the bench is judged
on the runs that ``--at`` names, so a locked gain-4 row prints a gain-8 figure there, and the records
below read only the gain-8 rows of such runs. A deck that runs at gain 8 prints no figure named for
gain 4 either: the gain deck branches in its control section on the nominal gain, passed in by
``.csparam``, and prints gain_g8 and error_g8_pct at gain 8 (gain_g4 and error_g4_pct at gain 4,
gain_g1 and error_g1_pct at gain 1); the other decks print figures without a range in their names.

Frame bench
~~~~~~~~~~~

The frame deck runs seven measured frames from 800 ns in 3.6 us, judged by measure.frame with
``--gains 4,4,1,1,8,8,4``. Each range change is made in the middle of an amplify phase and is taken at
the next reset; the change out of gain 8 moves both pins at once (code 10 to 01).

.. list-table::
   :header-rows: 1

   * - frame
     - starts
     - gain
     - input
     - range change before it
   * - 0
     - 800 ns
     - 4
     - +250 mV, symmetric
     -
   * - 1
     - 1200 ns
     - 4
     - -125 mV, inp falling
     -
   * - 2
     - 1600 ns
     - 1
     - +1 V, inn falling
     - 4 to 1 at 1400 ns
   * - 3
     - 2000 ns
     - 1
     - -0.5 V, symmetric
     -
   * - 4
     - 2400 ns
     - 8
     - +125 mV, inn falling
     - 1 to 8 at 2200 ns
   * - 5
     - 2800 ns
     - 8
     - -62.5 mV, symmetric
     -
   * - 6
     - 3200 ns
     - 4
     - -250 mV, inp falling
     - 8 to 4 at 3000 ns, both pins

Failure: after the range pins were split the frame deck still wrote v(xdut.g4), v(xdut.g4b) and
v(xdut.rlhigh), nets the top cell no longer has. frame.txt now holds g1 and g8, and stress.txt every
net of an analog device below xdut, with the new ones: g1, g1b, g8, g8b, use1, use1b, tie1, tie1b, use6,
use6b, tie6, tie6b, rl4, rl8, the group node z of each capbank, and r1g8, r1g8mid, r2g8 and r2g8mid of
the ota. The list was taken from measure.stress's own walk of the netlist, and the extracted core keeps
those names. measure.frame now refuses a gain that is not positive.

Results
~~~~~~~

Every figure below comes from ``signoff sim signoff/keacolumnamp.toml BENCH --corner CORNER -j 1`` on
tree fbc032a (the branch with main's gain-8 segment of 34 um merged, ``make gds``), so the ota core is
extracted and every other block is its schematic with its wire estimates. The gain-8 runs of the gain,
recovery and memory decks ran with ``--at range1=1 --at full_scale=0.149`` and the offset samples with
``--samples 30 --at range1=1``; noise_g8, stab_cm and frame ran as configured. stab_reset and the plain
gain run ran as configured on tree d1625d8, the same circuit with the 45 um segment, and were not run
again: the segment is bypassed in reset and at gain 4, so only its wiring differs there. On tree d1625d8
every other row of the table was met too, within 1 uV, 0.01 mV and 0.1 deg of the figures below, except
gain_error_g8 (0.273 to 0.304%) and the frame errors (0.271 to 0.305%), which the shorter segment
raises by under 0.01 point, and offset_g8 (see below).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
   * - gain_error_g8
     - 1 %
     - 0.294 %
     - 0.313 %
     - 0.279 %
     - 0.294 %
   * - offset_g8
     - 3 mV
     - 0.925 mV
     - (typical only)
     -
     -
   * - noise_g8
     - 250 uV
     - 202.3 uV
     - 204.6 uV
     - 184.1 uV
     - 206.0 uV
   * - op_check_noise_g8
     - 10 mV
     - 2.73 mV
     - 2.51 mV
     - 2.05 mV
     - 5.02 mV
   * - recovery_g8
     - 2 mV
     - 0.057 mV
     - 0.688 mV
     - 0.090 mV
     - 0.005 mV
   * - memory_g8
     - 1 mV
     - 0.020 mV
     - 0.231 mV
     - 0.031 mV
     - 0.002 mV
   * - pm_reset (worst state, tree d1625d8)
     - 45 deg
     - 63.7 deg, g8_open
     - 65.8 deg, g8_open
     - 61.0 deg, g8_open
     - 63.8 deg, g8_open
   * - op_check_reset (tree d1625d8)
     - 10 mV
     - 1.79 mV
     - 2.55 mV
     - 2.25 mV
     - 1.05 mV
   * - pm_cm (worst state)
     - 45 deg
     - 92.2 deg, g1_reset_open
     - 94.7 deg, g1_reset_open
     - 94.4 deg, g1_reset_open
     - 91.2 deg, g1_reset_open
   * - op_check_cm
     - 10 mV
     - 2.78 mV
     - 2.75 mV
     - 2.25 mV
     - 5.29 mV
   * - function, frame error
     - 2 %
     - 0.296 %
     - 0.313 %
     - 0.279 %
     - 0.285 %
   * - function_adc_open
     - 2 %
     - 0.296 %
     - 0.304 %
     - 0.277 %
     - 0.286 %

Every row is met. offset_g8 was run at tt_3v3_27c only, as the row is judged; it read 0.672 mV with the
45 um segment on tree d1625d8, from the same 30 seeds. The gain-8 segment is bypassed in reset, so its
mismatch is not stored with the offset and reaches the output in amplify, and the shorter bars match
worse; this is the likely cause of the rise, which was not checked device by device. pm_reset_wcs, run
at ff_3v6_0c by stab_reset on tree d1625d8, is 62.3 deg, in g8_open; op_check_cm_hot is 3.05 mV. The
gain-8 reset state with the ADC switch open is now the worst state of pm_reset at every corner, 0.4 to
2.4 deg under gain 4's (g4_open: 64.8, 68.2, 63.4 and 64.2 deg). The gain-8 states of stab_cm read 95.7
to 105.7 deg, above gain 1's reset with the ADC switch open. In the frame bench the gain-8 frames give
the worst error at every corner, frame 5 at 0.24 to 0.31% and frame 4 at -0.25 to -0.29%; the gain-1
frames read -0.073 to 0.085% and the gain-4 frame after gain 8 0.179 to 0.205%. device_voltage, pending,
reads 3.35 V at tt_3v3_27c and 3.66 V at ff_3v6_0c with the new frames (signoff/pending).

gain_error_g4 reads 0.167% at tt_3v3_27c (0.155 to 0.178% over the corners, tree d1625d8) against 0.071%
on tree b225f1f. The top cell's coupling estimate of x to the outputs (0.2 fF to its own feedback
output, 0.05 fF to the other, 0.15 fF one-sided) was added with the range pins, and it alone moves both
gains: in a copy of tree fbc032a with the four couplings set to 0, the gain bench at tt_3v3_27c gave
0.067% at gain 4 and 0.096% at gain 8, so the estimate takes 0.100% of gain 4 (0.15 fF of 150.6 fF) and
0.198% of gain 8.

Coupling of x to its own feedback output (N2, K4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain and frame benches were run once at gain 8 with 1 fF more from each x to its own feedback
output only (xp to outn, xn to outp), in a copy of tree fbc032a outside the repository whose
spice/keacolumnamp.sp was changed by

::

    sed -i -e 's/^xwxpon xp outn cparasitic c=0.2f/xwxpon xp outn cparasitic c=1.2f/' \
           -e 's/^xwxnop xn outp cparasitic c=0.2f/xwxnop xn outp cparasitic c=1.2f/' spice/keacolumnamp.sp

and then, in the copy, ``signoff sim signoff/keacolumnamp.toml gain --corner CORNER --at range1=1 --at
full_scale=0.149 -j 1`` and ``signoff sim signoff/keacolumnamp.toml frame --corner CORNER --at
adc_open=0 -j 1`` at tt_3v3_27c and ss_3v0_85c, with the ota core extracted. The plain frame run and the
one at adc_open=0 are the same deck and gave the same figures on the branch. The kit scales a
cparasitic by cap_cpara, so the added coupling is 1 fF at tt_3v3_27c and 1 fF times the wcs factor at
ss_3v0_85c.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_3v3_27c, as drawn
     - tt_3v3_27c, 1 fF more
     - shift
     - ss_3v0_85c, as drawn
     - ss_3v0_85c, 1 fF more
     - shift
   * - gain_error_g8
     - 0.294 %
     - 1.598 %, missed
     - +1.304 %
     - 0.313 %
     - 1.618 %, missed
     - +1.305 %
   * - frame error (worst frame, frame 5)
     - 0.296 %
     - 1.600 %
     - +1.304 %
     - 0.313 %
     - 1.618 %
     - +1.305 %
   * - frame 4, gain 8
     - -0.260 %
     - -1.565 %
     - -1.305 %
     - -0.283 %
     - -1.588 %
     - -1.305 %
   * - frame 0, gain 4
     - -0.166 %
     - -0.824 %
     - -0.658 %
     - -0.179 %
     - -0.838 %
     - -0.659 %
   * - frame 2, gain 1
     - -0.063 %
     - -0.229 %
     - -0.166 %
     - -0.073 %
     - -0.239 %
     - -0.166 %

A femtofarad from x to its own feedback output lowers the gain-8 gain by 1.30%, as c/Cf with Cf one
unit predicts (1.33% at 75.3 fF, less the share of the loop), twice the shift at gain 4 and eight times
that at gain 1. The frame rows stay met with it (1.62% at worst against 2%), but gain_error_g8 misses:
from its worst figure, 0.313% at ss_3v0_85c, the row holds about 0.53 fF more one-sided coupling than
the top cell's estimate, 0.68 fF in all, in line with the 0.58 fF allowance of the unit sweep (Input
capacitance), which took twice gain_error_g4 for the finite-gain part. The drawn array must therefore
keep its one-sided coupling from x to that output, link to the core included, under about 0.5 fF
beyond the 0.15 fF that the top cell carries now, and gain_error_g8 on the drawn array is the check.
These runs are a record, not a design change: the copy was not committed, and the tree keeps 0.2 and
0.05 fF.

Cost
~~~~

Time points, iterations and analysis seconds from ``rusage all`` of the runs above (one thread a run,
two runs at a time on 8 cores shared with other work), summed over the runs that ``signoff run`` makes
of each bench at the four CI corners; before is the README's clean-clone run on tree b225f1f.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time points, before and after
     - iterations, before and after
     - analysis s, before and after
   * - gain (gain 8 added)
     - 4, now 8
     - 10839, 21672
     - 38078, 76221
     - 48, 142
   * - frame (seven frames, 3.6 us)
     - 12
     - 59672, 93430
     - 199809, 315030
     - 259, 626
   * - stab_reset (six states, tree d1625d8)
     - 5
     - 38893, 58665
     - 132878, 199904
     - 194, 418
   * - stab_cm (nine states)
     - 5
     - 56270, 84823
     - 190734, 287655
     - 280, 605
   * - noise_g8 (new)
     - 4
     - 30629
     - 98128
     - 201
   * - recovery_g4 at gain 8 (recovery_g8, new runs)
     - 4
     - 27078
     - 83372
     - 153
   * - memory_g4 at gain 8 (memory_g8, new runs)
     - 4
     - 26900
     - 82520
     - 166
   * - offset_g4 at gain 8 (offset_g8, new samples)
     - 30
     - 60702
     - 213532
     - 401

The gain-8 rows of this record add about 238000 time points to the spec check, 21% of the 1151939 of
tree b225f1f; the settling and stab_g8 rows on main are not counted here. The analysis seconds of this
record come from a machine busier than in the clean-clone run, so they are higher per time point. Not run
here: ``signoff run`` of the configuration, the planted faults, the crossings, the model bench and the
settling and stab_g8 benches.

Cost of gain 8
--------------

The whole ``signoff run --release`` on tree bba1556, alone on 8 cores, took 29.4 minutes: 1262 s for
the spec check and 499 s for the planted faults, against 582 and 158 s on tree b225f1f. It counted
1679461 time points against 1151939 and 10734 analysis seconds against 4840. Gain 8 accounts for the
extra time points (README, cost table), and every time point costs about 1.4 times as much, since the
top cell gained the second range bit, the group drivers and the third RL segment: settle_g1 at
tt_3v3_27c alone took 27.5 s on tree f51686f and 38.1 s on tree 2613ae8 for the same 7841 time points.
The faults ran in 499 s because signoff splits its cores among the three faults: the four clocking
runs of fault_logic, about 250 s each, went two at a time, while the other faults were done after 80
and 270 s. With ``-j 12`` the four ran side by side and were done 5.4 minutes after the start, slowed
by the other runs on the same cores (``signoff run --only faults -j 12``, which also runs the clean
rows). make signoff therefore gives the stage's configuration half as many runs again as cores. In the
clean-clone .ci/run on tree 2275f90 that way, alone on 8 cores, the faults took 275 s and the spec
check 1375 s, 113 s more than at -j 8, since its runs then share the cores; .ci/run took 29 min 18 s,
just within the 30 minutes aimed at, so a slower machine will take longer than that. The
clocking bench at a 4 ns step gave the same figures within 0.01 ns at the four CI corners with 10%
fewer time points, but its analysis seconds stayed within 4%, so the 2 ns step stays; at reltol=1e-3 it
took half the time but stopped at tt_3v3_27c on 'timestep too small' and moved the equalizing pulse's
width by 0.8 ns at ss_3v0_85c, so reltol stays 1e-4 (scratch copies of tree bba1556).

One-off runs
------------

These runs were made once with ``signoff sim`` on the schematic of this cut, in a copy of the tree
with the edits named, and are not part of CI.

Input guard (R3). The gain and frame benches were run at ss_3v0_85c and ff_3v6_0c with every column
step 5 ns after clk falls, as the benches have it, and with every step moved onto the clk falling edge.
The errors below are taken against the whole input step, with the input read 1 ns before clk falls
(a script over the saved frame.txt, and the gain bench's printed values):

.. list-table::
   :header-rows: 1

   * - run
     - gain error at gain 4
     - frame 0
     - frame 1
     - frame 2
     - frame 3
   * - ss_3v0_85c, step 5 ns after the edge
     - 0.105 %
     - -0.139 %
     - 0.214 %
     - -0.069 %
     - -0.013 %
   * - ss_3v0_85c, step on the edge
     - 0.266 %
     - -0.280 %
     - 0.347 %
     - -0.139 %
     - 0.117 %
   * - ff_3v6_0c, step 5 ns after the edge
     - 0.110 %
     - -0.112 %
     - 0.112 %
     - -0.066 %
     - 0.064 %
   * - ff_3v6_0c, step on the edge
     - 0.483 %
     - -0.457 %
     - 0.435 %
     - -0.214 %
     - 0.359 %

A step on the edge loses the part of the move made before the reset switch opens (the pins have
moved 7 to 10 mV by 1 ns after the edge), so the output comes out 0.3 to 0.5% short against about
0.1% with the guard. The benches themselves read the input 3 ns after clk falls and so assume the
guard: with the step on the edge they print 22.9% and 37.5% (gain) and 22.4% and 36.8% (frame), which
is a reading of an input that has already moved 46 to 70 mV, not a gain error.

ADC capacitor (R11). settle_g4 with the 2 pF ADC capacitors scaled by +3% and -3% in area:

.. list-table::
   :header-rows: 1

   * - corner
     - as drawn
     - +3%
     - -3%
   * - tt_3v3_27c
     - 127.5 ns
     - 128.9 ns (+1.04%)
     - 126.2 ns (-1.04%)
   * - ss_3v0_85c
     - 164.0 ns
     - 165.7 ns (+1.03%)
     - 162.3 ns (-1.02%)

Settling moves about 1% for a 3% change, well inside the 5% that the model comparison needs.

Gain-4 load resistor (R13). The gain-4 segment of RL (xr1b and xr2b, 19 um long) was set to 10 um
and 28 um at ss_3v0_85c:

.. list-table::
   :header-rows: 1

   * - segment length
     - settle_g4
     - pm_g4
     - crossover
     - pole at a1
   * - 10 um
     - 183.7 ns
     - 106.6 deg
     - 11.6 MHz
     - 194 MHz
   * - 19 um
     - 164.0 ns
     - 106.6 deg
     - 15.7 MHz
     - 152 MHz
   * - 28 um
     - 151.9 ns
     - 105.2 deg
     - 19.9 MHz
     - 125 MHz

The segment sets the gain-4 speed almost one for one and the amplify phase margin barely moves. The
longer segment was not taken, because it lowers the pole at a1 that the reset loop with the ADC switch
open already crosses over near (pm_reset 51 degrees at ff_3v6_0c); stab_reset was not run with the
28 um segment.

Gain-4 load resistor on the drawn core (C4). Once gain-4 reset ran on the gain-1 RL, the gain-4 segment
no longer touched the reset loop. It was swept on the extracted core, the segment drawn as one bar a
side of the length given to ``layout/ota_core.py --rl-high-um`` and the schematic changed to match, in
copies of the tree otherwise as now (pair 80/1, loads 12/0.6, sinks 24/1). stage_settle_g4 is settle_g4
with the strong column; settle_g4 with the specification's column was run from 60 um on:

.. list-table::
   :header-rows: 1

   * - segment
     - pm_g4, ss_3v0_85c
     - crossover, ss_3v0_85c
     - pole at a1, ss_3v0_85c
     - pm_g4, ff_3v6_0c
     - stage_settle_g4, ss_3v0_85c
     - settle_g4, ss_3v0_85c
   * - 19 um
     - 102.5 deg
     - 17.9 MHz
     - 108 MHz
     - 93.9 deg
     - 79.2 ns
     - not run
   * - 28 um
     - 99.7 deg
     - 22.1 MHz
     - 89 MHz
     - 89.9 deg
     - 63.5 ns
     - not run
   * - 38 um
     - 95.8 deg
     - 26.5 MHz
     - 74 MHz
     - 84.9 deg
     - 49.7 ns
     - not run
   * - 48 um
     - 91.6 deg
     - 30.3 MHz
     - 64 MHz
     - 80.0 deg
     - 35.2 ns
     - not run
   * - 60 um
     - 86.7 deg
     - 34.0 MHz
     - 55 MHz
     - 74.7 deg
     - 40.8 ns
     - 127.2 ns
   * - 80 um
     - 79.5 deg
     - 38.3 MHz
     - 44 MHz
     - 70.7 deg
     - 48.4 ns
     - 122.7 ns
   * - 100 um
     - 73.8 deg
     - 41.0 MHz
     - 37 MHz
     - 61.3 deg
     - 55.7 ns
     - 119.9 ns

The stage settles fastest near 48 um; beyond it the pole at a1 falls towards the crossover and the
step takes a slow tail, while the specification's column hides most of the gain. The segment is 45 um,
drawn as two bars of 22.5 um a side, with pm_g4 kept above 80 degrees at ff_3v6_0c; the drawn core then
gives stage_settle_g4 39.5 ns and settle_g4 132.4 ns at ss_3v0_85c, against 49.3 and 174.7 ns in gain
1 (``signoff sim`` on this tree).


Crossings
---------

The CI corners put slow transistors at 3.0 V and fast transistors at 3.6 V and 0 C, with the passives
on the same side. The specification's ranges also allow the crossings below, where each block's
shortest bench was run once outside CI with ``make crossings``. The corners are in
crossings/keacolumnamp.toml, which includes signoff/keacolumnamp.toml and adds six corners. CI runs
every configuration in signoff/ only, so it never runs them.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res, cap, hbt
   * - ss_3v6_0c
     - ss
     - 3.6 V
     - 0 C
     - wcs
   * - ff_3v0_85c
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - sf_3v0_85c
     - sf
     - 3.0 V
     - 85 C
     - typical
   * - fs_3v0_85c
     - fs
     - 3.0 V
     - 85 C
     - typical
   * - ss_3v0_85c_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs
   * - ff_3v6_0c_wcs
     - ff
     - 3.6 V
     - 0 C
     - wcs

The kit has no skewed diode corner, so signoff takes the typical diode models at sf and fs.

Benches at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - block
     - bench
     - reason
   * - ota
     - stab_g1, stab_g4, stab_g8
     - One 0.9 us transient and two ac sweeps each (about 12 s a run). The margin of the amplify loop
       in each RL state, with the internal pole at a1 printed; stab_g8 since the gain-8 range.
   * - ota
     - stab_reset
     - The tightest loop of the design (unity feedback, least margin at gain 4 with the ADC switch
       open), which loses margin as RL rises and the pole at a1 falls, so it is the case that
       passives against transistors can break. Four states in one command.
   * - ota
     - settle_g1, settle_g4
     - The only benches where slewing, the internal pole and the column act together (1.9 us each),
       with the specification's column and with column_scale=10 (stage_settle_g1, stage_settle_g4).
       settle_g1 also prints the smallest drain-source voltages of the tail devices after the 1 V
       single-sided step.
   * - cmfb
     - stab_cm
     - The only bench of the common-mode loop, in both ranges and both phases, and in reset with the
       ADC switch open as well (added on tree 34baa56, after the crossings run below).
   * - capbank
     - gain
     - Two gain-4 frames (1.6 us), the shortest bench that measures the closed-loop gain, which the
       capacitor ratio, the junctions of the range switches and the loop gain set.
   * - bias, vcm, ota start-up
     - startup
     - startup and startup_slow are the only benches that start from a discharged circuit on a ramp,
       and they cost about the same. startup is the specification's row, and its 2 us ramp is the
       harder case: vcm lags a fast ramp, and it takes more frames than the 10 us ramp at every CI
       corner (13 against 8 at worst).
   * - noc, rangelatch, gates
     - clocking
     - The only bench that checks the non-overlap and the range latch, with range edges at the setup
       and hold limits and across both clk edges. Gate delays move with every corner, and sf and fs
       unbalance the NMOS and PMOS halves of each gate.
   * - whole stage
     - frame
     - Four frames in both ranges with a range change (2.4 us), with the ADC switch closed and open
       in reset.

noise_g4, startup_slow, offset_g1, offset_g4, supply and stress were not run at the crossings. The
offset rows are judged at typical with mismatch and supply at typical only. noise_g4 and
startup_slow add no block that a shorter bench above does not cover, and their figures at the
crossings are not known. stress, then the bench of device_voltage, was not in the list of ``make
crossings``, so device_voltage has no figure at the crossings on this tree; it is open at the CI
corners (signoff/pending). The frame bench now prints the device voltages, so the next run of ``make
crossings`` judges device_voltage there too.

Results on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An earlier run on the first-cut schematic with estimated wire loads (tree 3690ced) met every row
but device_voltage and found pm_reset binding, at 47.3 degrees at ff_3v6_0c_wcs.

One run of ``make crossings`` on tree f4d3417 gave the figures below. The ota core ran extracted
from build/gds/ota.gds (Magic with wiring capacitance, LVS matched in each crossing's run) and every
other block as its schematic, which is why signoff prints each row as met or missed "on the
schematic". The run took 34 minutes with two runs at a time and ended with exit 1: stab_reset at
ff_3v6_0c_wcs gave no figure, because its static operating point failed (see Static operating points;
an earlier run on tree 66e3c1f had failed the same way in stab_g1, stab_g4 and stab_cm at ff_3v0_85c
and in stab_g4 at fs_3v0_85c). After the change to the static benches that mended it, stab_g1,
stab_g4, stab_reset and stab_cm were run again at all six crossings with ``signoff sim
crossings/keacolumnamp.toml BENCH --corner`` and every crossing; their rows below come from that run.
The other benches do not use the static phase and were not run again. settle_g1_stretch, which gates
nothing, is missed at ss_3v6_0c, sf_3v0_85c, fs_3v0_85c and ff_3v6_0c_wcs.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_3v6_0c
     - ff_3v0_85c
     - sf_3v0_85c
     - fs_3v0_85c
     - ss_3v0_85c_bcs
     - ff_3v6_0c_wcs
   * - settle_g1, ns (250 max)
     - 158.2
     - 144.8
     - 160.8
     - 158.7
     - 146.4
     - 154.9
   * - settle_g4, ns (250 max)
     - 105.3
     - 107.7
     - 120.7
     - 118.8
     - 114.5
     - 99.1
   * - stage_settle_g1, ns (100 max)
     - 40.4
     - 50.3
     - 47.7
     - 46.5
     - 44.1
     - 42.6
   * - stage_settle_g4, ns (100 max)
     - 36.1
     - 38.9
     - 38.3
     - 39.7
     - 44.6
     - 34.2
   * - pm_g1, deg (55 min)
     - 83.8
     - 88.3
     - 88.8
     - 88.0
     - 89.3
     - 83.1
   * - pm_g4, deg (55 min)
     - 82.2
     - 89.4
     - 90.7
     - 90.7
     - 94.4
     - 78.1
   * - pm_reset, deg (45 min)
     - 65.5
     - 69.9
     - 70.9
     - 69.8
     - 71.0
     - 64.7
   * - pm_cm, deg (45 min)
     - 98.2
     - 98.6
     - 101.2
     - 100.9
     - 102.3
     - 96.1
   * - startup, frames (25 max)
     - 14
     - 8
     - 10
     - 10
     - 8
     - 15
   * - gain_error_g4, % (1 max)
     - 0.038
     - 0.091
     - 0.073
     - 0.070
     - 0.124
     - 0.033
   * - function, % (2 max)
     - 0.048
     - 0.099
     - 0.089
     - 0.083
     - 0.131
     - 0.048
   * - function_adc_open, % (2 max)
     - 0.048
     - 0.099
     - 0.089
     - 0.084
     - 0.130
     - 0.049
   * - clocking, count (0 max)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_check_g1, mV (10 max)
     - 2.15
     - 2.74
     - 0.70
     - 1.51
     - 1.25
     - 3.15
   * - op_check_g4, mV (10 max)
     - 2.13
     - 2.73
     - 1.32
     - 1.50
     - 1.25
     - 3.13
   * - op_check_reset, mV (10 max)
     - 2.60
     - 1.25
     - 1.93
     - 1.94
     - 1.59
     - 2.51
   * - op_check_cm, mV (10 max)
     - 2.41
     - 2.74
     - 1.81
     - 1.81
     - 1.50
     - 3.15
   * - pin level before the step (settle_g1), V
     - 1.435
     - 1.527
     - 1.432
     - 1.495
     - 1.400
     - 1.561
   * - tail_vds_min_v, settle_g1, V
     - 0.333
     - 0.301
     - 0.309
     - 0.322
     - 0.280
     - 0.355
   * - cascode_vds_min_v, settle_g1, V
     - 0.341
     - 0.262
     - 0.196
     - 0.221
     - 0.208
     - 0.399

pm_reset in each state, in degrees, with the crossover and the pole at a1 of the lowest state (gain
4, ADC switch open). The crossings are from the run above; the CI corners are from ``signoff sim
signoff/keacolumnamp.toml stab_reset --corner tt_3v3_27c,ss_3v0_85c,ss_3v0_0c,ff_3v6_0c`` on the
same tree, also with the ota core extracted.

.. list-table::
   :header-rows: 1

   * - corner
     - gain 1, ADC on
     - gain 1, ADC open
     - gain 4, ADC on
     - gain 4, ADC open
     - crossover, MHz
     - pole at a1, MHz
   * - ss_3v6_0c
     - 77.1
     - 72.8
     - 71.9
     - 65.5
     - 47.1
     - 166
   * - ff_3v0_85c
     - 79.3
     - 76.8
     - 74.8
     - 69.9
     - 38.0
     - 194
   * - sf_3v0_85c
     - 81.2
     - 79.0
     - 75.2
     - 70.9
     - 35.6
     - 174
   * - fs_3v0_85c
     - 80.4
     - 77.8
     - 74.3
     - 69.8
     - 36.5
     - 169
   * - ss_3v0_85c_bcs
     - 81.5
     - 79.5
     - 74.6
     - 71.0
     - 35.5
     - 179
   * - ff_3v6_0c_wcs
     - 75.7
     - 70.8
     - 72.0
     - 64.7
     - 50.1
     - 176
   * - tt_3v3_27c (CI)
     - 77.9
     - 74.3
     - 73.0
     - 67.1
     - 44.3
     - 180
   * - ss_3v0_85c (CI)
     - 83.0
     - 80.3
     - 75.2
     - 71.7
     - 34.1
     - 152
   * - ss_3v0_0c (CI)
     - 80.0
     - 75.6
     - 72.2
     - 67.3
     - 44.9
     - 155
   * - ff_3v6_0c (CI)
     - 75.8
     - 71.2
     - 72.9
     - 66.0
     - 51.6
     - 211

pm_reset is lowest at ff_3v6_0c_wcs, 64.7 degrees at gain 4 with the ADC switch open, and the
lowest CI corner is ff_3v6_0c with 66.0 degrees, so fast, cold transistors at 3.6 V with wcs
passives remain its worst case; pm_reset_wcs keeps it in CI (below). Gain-4 reset now runs on the
gain-1 load resistor, and the pole at a1 in reset differs by under 3 MHz between the ranges at every
corner. The tail cascode keeps the least drain-source voltage at sf_3v0_85c, 0.196 V after the 1 V
single-sided step at gain 1. stage_settle_g1 is longest at ff_3v0_85c (50.3 ns) and stage_settle_g4
at ss_3v0_85c_bcs (44.6 ns).

Keeping a crossing in CI
~~~~~~~~~~~~~~~~~~~~~~~~

A corner added to signoff/keacolumnamp.toml is valid, but every row without a corners list then runs
there, the locked ones too: with ff_3v6_0c_wcs added, ``signoff sim`` ran stab_g1 at five corners
and judged pm_g1 on all five. From the cost table in the README that adds about 490 s of CPU time to
``signoff run`` for each added corner. The kit's res and cap corners are parameters (rsh_rppd,
rsh_rhigh, cap_carea, cap_cpara), so a row can reach wcs passives at ff_3v6_0c through ``at``
instead, and runs one bench once: on the first-cut schematic, stab_g1 at ff_3v6_0c with the wcs
values set this way gave exactly the figures of the ff_3v6_0c_wcs corner (90.193 degrees, pole at
a1 238.52 MHz).

The row pm_reset_wcs does this for pm_reset: stab_reset at ff_3v6_0c only, limit 45 degrees, with
the kit's res_wcs and cap_wcs values (cornerRES.lib and cornerCAP.lib) set through ``at``:

.. list-table::
   :header-rows: 1

   * - parameter
     - ff_3v6_0c (bcs)
     - pm_reset_wcs
   * - rsh_rhigh
     - 1020
     - 1700
   * - rsh_rppd
     - 234
     - 286
   * - rsh_rsil
     - 6.02
     - 7.98
   * - cap_carea
     - 1.35e-15
     - 1.65e-15
   * - cap_cpara
     - 0.9
     - 1.1

``signoff sim signoff/keacolumnamp.toml stab_reset --corner ff_3v6_0c`` with the row, on tree
66e3c1f with the ota core extracted, judged pm_reset_wcs met at 64.74 degrees, and every printed
figure of its four states equals that of ff_3v6_0c_wcs in the crossings run; pm_reset gave 66.05
degrees in the same run. The row adds one stab_reset run, about 50 s, to ``signoff run``. Its deck
header still names the bcs libraries, with the wcs values set after them. ``signoff sim`` judges a
row at every corner given with ``--corner``, whatever its corners list (function_tt, kept to
tt_3v3_27c, was judged at each crossing), so ``make crossings`` will also run pm_reset_wcs at each
crossing, one more stab_reset run a crossing, with the wcs values over that crossing's libraries.

op_check_cm_hot keeps ff_3v0_85c in CI the same way: stab_cm at ff_3v6_0c with vdd and temp set to
3.0 V and 85 C through ``at``, which reproduces that crossing, since it has the bcs passives of
ff_3v6_0c. Its figure is the largest static-point error over the six states of the common-mode
bench, two of which are the amplify phases whose static points failed there; it adds one stab_cm
run to ``signoff run``, about 45 s with four states and about 140 s on one core with six (tree
34baa56, where it read 3.00 mV, in g1_amplify). The failure at fs_3v0_85c (stab_g4) cannot be reached through
``at``, since the process of a corner is not a parameter, and is covered by the crossings run only.

Three ranges
~~~~~~~~~~~~

``make crossings CROSSING_JOBS=5`` ran again on tree 2613ae8, after the last change to the circuits, with
the gain-8 range built and the ota core extracted with its 34 um gain-8 segment (other blocks as
schematics). stab_g8 joined the benches, and the settling and gain benches ran their gain-8 rows
(settle_g8, stage_settle_g8, gain_error_g8) beside the others; the frame bench ran its seven frames with
gain 8 and both range pins. The run took 58 minutes on 8 cores shared with a CI run and ``make
figures``, and ended with exit 0. Every row is met at every crossing but device_voltage, which is
missed at the two crossings at 3.6 V and is pending and out of reach at the CI corners (signoff/pending);
settle_g1_stretch, missed at four crossings on tree f4d3417, is now met at all six. One static phase,
stab_g8 at one crossing, found its operating point at the second start of measure.loopbench.

==================  ============  ============  ============  ============  ==============  =============
row                 ss_3v6_0c     ff_3v0_85c    sf_3v0_85c    fs_3v0_85c    ss_3v0_85c_bcs  ff_3v6_0c_wcs
==================  ============  ============  ============  ============  ==============  =============
settle_g1 ns        129.9         119.7         132.5         130.7         120.8           127.3
settle_g4 ns        85.05         87.92         97.68         95.97         92.35           80.5
settle_g8 ns        88.06         96.36         105.2         104.5         103.3           81.98
stage_settle_g1 ns  39.31         49.64         48.42         46.95         45.79           40.65
stage_settle_g4 ns  36.46         35.24         32.12         32.67         37.7            34.61
stage_settle_g8 ns  46.43         51.21         47.27         50.58         58.28           43.82
pm_g1 deg           85.21         88.75         89.71         88.84         90              84.3
pm_g4 deg           80.89         86.56         87.79         87.45         90              78.14
pm_g8 deg           82.67         87.22         88.48         88.43         90.61           79.74
pm_reset deg        61.97         66.8          66.82         65.53         65.92           62.26
pm_reset_wcs deg    61.97         66.09         66.58         65.34         65.85           62.26
pm_cm deg           92.68         91.6          92.86         92.99         92.53           92.43
startup frames      14            8             10            10            8               15
gain_error_g4 %     0.152         0.2065        0.1945        0.1878        0.2346          0.1451
gain_error_g8 %     0.2734        0.3501        0.3331        0.3256        0.3944          0.2625
function %          0.2747        0.3517        0.3328        0.326         0.3952          0.254
function_adc_open % 0.2739        0.3513        0.3296        0.3223        0.3919          0.2544
clocking            0             0             0             0             0               0
op_check_g1 mV      2.447         3.047         0.8919        1.754         1.437           3.526
op_check_g4 mV      2.413         3.033         1.262         1.744         1.425           3.495
op_check_g8 mV      2.389         3.025         1.713         2.061         1.789           3.464
op_check_reset mV   2.437         1.089         1.843         1.824         1.517           2.242
op_check_cm mV      2.447         3.047         1.843         2.061         1.809           3.526
op_check_cm_hot mV  2.748         3.047         1.843         2.061         1.809           2.17
device_voltage V    3.644 missed  3.045         3.04          3.038         3.043           3.655 missed
==================  ============  ============  ============  ============  ==============  =============

The table is the one measure.crossings printed, with the stretch rows, which repeat settle_g1, settle_g4
and settle_g8, and function_tt, which repeats function, left out. The gain-8 rows are no nearer their
limits at the crossings than at the CI corners, stage_settle_g8 excepted: at ss_3v0_85c_bcs it reads
58.3 ns against 47.3 ns at worst in CI, still 42 ns under its limit. pm_reset is lowest at ss_3v6_0c,
61.97 deg, against 61.03 deg at ss_3v0_0c in CI. noise_g4, noise_g8, startup_slow, the recovery and
memory benches and the offset samples were not run at the crossings.
