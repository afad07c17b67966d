keacolumnamp
============

Column amplifier for CMOS image sensors, gain 1 and 4, IHP SG13G2 sg13_hv, 3.0 to 3.6 V.

Description
-----------

keacolumnamp is the fully differential switched-capacitor amplifier of one image sensor column. In
the 100 ns reset phase it samples the pixel reset level of its two column lines on its input
capacitors; in the 300 ns amplify phase it drives the change to the signal level, times 1 or 4, onto
a 2 pF ADC sampling capacitor on each output. Because the column stays connected through both phases,
the reset level cancels (correlated double sampling) and the amplifier's offset reaches the output
once, not multiplied by the gain.

The amplifier is a one-stage current-mirror OTA whose PMOS loads are self-biased through matched rppd
resistors (resistive local common-mode feedback) with 3:1 cascoded output mirrors, a switched-capacitor
common-mode feedback on the output sinks, a non-overlapping clock generator and a range latch. The
load resistor is switched: gain-4 amplify runs on 18 kOhm a side, reset and gain 1 on 6 kOhm. The
stage is built from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors only.

Figures in this sheet come from three sources, each named where it is used:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - source
     - what it is
   * - extracted core
     - the clean-clone CI run (``.ci/run``, ``signoff run signoff/keacolumnamp.toml``) on tree 47c8e14,
       with the OTA core extracted from build/gds/ota.gds (Magic, wiring capacitance) and every other
       block as its schematic with junction areas and estimated wire loads
   * - model
     - model/keacolumnamp.va, the Verilog-A model of the stage, fitted at each corner by the ``model``
       bench of the same CI run, or by ``make linearity`` at tt_3v3_27c (tree 06f1434)
   * - schematic
     - one-off ``signoff sim`` runs recorded in doc/design_notes.rst

Block diagram
-------------

::

               Cs = 8 Cu                    Cf = 2 Cu + 6 Cu (gain 1 only)
    inp ─────────┤├──── xp ──┬──[ ota ]──┬──── outn ── 2 pF ADC
    inn ─────────┤├──── xn ──┘   │   │   └──── outp ── 2 pF ADC
                        reset switches xp-outn, xn-outp, and 1 pF across the outputs (ph1)
    clk ───[noc]──── ph1 ph2 (+ complements) ── reset switches, cmfb, range latch
    range ─[rangelatch]── g4 (master in ph2, slave in ph1) ── Cf group switches; with ph2, RL select
    ibias ─[bias]── nbias ncasc pcasc ── ota, cmfb            [vcm] ── vdd/2 ── cmfb

Cu is a 125 fF cap_cmim. The clock generator's phase 1 (ph1) is the reset phase, phase 2 (ph2) the
amplify phase.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - inp, inn
     - input
     - column lines, each through Cs (1 pF) to the OTA input; driven by a source follower
   * - outp, outn
     - output
     - to the ADC sampling capacitors, 2 pF each; common mode vdd/2
   * - clk
     - input
     - high for the 100 ns reset phase, low for the 300 ns amplify phase
   * - range
     - input
     - 0 for gain 1, 1 for gain 4; taken at the rising clk edge and in force from that reset phase on
   * - ibias
     - input
     - 10 uA reference current into the pin

Timing
------

A frame is one clk period of 400 ns: clk high for 100 ns (reset), then low for 300 ns (amplify). The
sampling instant is the opening of the reset switches after clk falls. Figures from the clocking bench
(extracted core, four CI corners):

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - parameter
     - min
     - typ
     - max
     - note
   * - range setup before the rising clk edge
     - 3.5 ns
     -
     -
     - applied at the limit by the bench
   * - range hold after the rising clk edge
     - 0 ns
     -
     -
     - applied at the limit by the bench
   * - input guard: column still after clk falls
     - 5 ns
     -
     -
     - all benches step 5 ns after clk falls
   * - clk falling to reset switches open
     - 0.53 ns
     - 0.66 ns
     - 0.87 ns
     - ff_3v6_0c to ss_3v0_85c; 2.5 ns allowed
   * - non-overlap gap between phases
     - 1.55 ns
     - 1.99 ns
     - 2.86 ns
     - 1 ns required
   * - g4 change after the rising clk edge
     -
     -
     - 10 ns
     - counted by the bench as a failure past 10 ns; none at any corner

A range change during amplify takes effect at the next reset phase; one during reset waits a frame.
The clocking bench applies range edges at both limits and sweeps them across both clk edges, and
counts no wrong frame, missing phase, overlap or g4 glitch at any corner (row clocking, 0 failures).
The same row counts the pulse that shorts the outputs early in each reset phase: a frame without
exactly one pulse, a pulse narrower than 5 ns between its half-supply crossings (the narrower of eq
and eqb), a pulse still conducting when the reset switch starts to open, and the pulse conducting
while phase 2 does. In one ``signoff sim`` run each on tree e98a63b, with the OTA core extracted and
the other blocks as schematics, the pulse was at least 6.27 ns wide at ff_3v6_0c and 10.93 ns at
ss_3v0_85c, it ended at least 91.7 ns and 85.3 ns before the reset switch started to open, and none
was counted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - 0
     - 27
     - 85
     - C
   * - reference current into ibias
     -
     - 10
     -
     - uA
   * - load on each output (ADC sampling capacitor)
     -
     - 2
     -
     - pF
   * - input step at the pins, gain 1 (1.0 V output difference)
     -
     - 1.0
     -
     - V
   * - input step at the pins, gain 4 (1.0 V output difference)
     -
     - 0.25
     -
     - V
   * - column source: sg13_hv follower W/L 2/0.5 um, 20 uA, 1 pF line
     -
     -
     -
     -

The benches drive each column line from that follower, with clk and range through 1 kOhm with 1 ns
edges and the reference through a PMOS mirror. Full-scale inputs are single-sided falling steps, as a
pixel gives.

Electrical characteristics
--------------------------

Minimum and maximum are over the four CI corners (tt_3v3_27c; ss_3v0_85c, ss_3v0_0c with wcs
passives; ff_3v6_0c with bcs passives); typical is tt_3v3_27c. The corner of each extreme is the one
that the row's worst case comes from. Offset and supply rows are judged at tt_3v3_27c only. All figures
are from the extracted core unless the source column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 10 16 17

   * - parameter
     - min
     - typ
     - max
     - limit
     - worst corner
     - source
   * - settling to 1 mV, gain 1, 1 V step (settle_g1)
     - 129.6 ns
     - 148.6 ns
     - 174.7 ns
     - 250 ns (150 ns stretch)
     - ss_3v0_85c
     - extracted core
   * - settling to 1 mV, gain 4, 1 V output (settle_g4)
     - 84.8 ns
     - 102.4 ns
     - 132.4 ns
     - 250 ns (150 ns stretch)
     - ss_3v0_85c
     - extracted core
   * - settling, gain 1, column ten times stronger (stage_settle_g1)
     - 43.3 ns
     - 43.4 ns
     - 49.3 ns
     - 100 ns
     - ss_3v0_85c
     - extracted core
   * - settling, gain 4, column ten times stronger (stage_settle_g4)
     - 31.8 ns
     - 34.1 ns
     - 39.5 ns
     - 100 ns
     - ss_3v0_85c
     - extracted core
   * - phase margin, gain 1 (pm_g1)
     - 84.8 deg
     - 85.7 deg
     - 88.9 deg
     - 55 deg min
     - ff_3v6_0c
     - extracted core
   * - phase margin, gain 4 (pm_g4)
     - 81.4 deg
     - 85.0 deg
     - 92.8 deg
     - 55 deg min
     - ff_3v6_0c
     - extracted core
   * - loop crossover, gain 4
     - 29.3 MHz
     - 34.0 MHz
     - 37.3 MHz
     -
     -
     - extracted core
   * - phase margin, reset loop, both ranges, ADC switch on and off (pm_reset)
     - 66.0 deg
     - 67.1 deg
     - 71.7 deg
     - 45 deg min
     - ff_3v6_0c
     - extracted core
   * - phase margin, common-mode loop, both ranges and phases (pm_cm)
     - 95.2 deg
     - 98.4 deg
     - 103.9 deg
     - 45 deg min
     - ff_3v6_0c
     - extracted core
   * - frames to settle after a 2 us supply ramp (startup)
     - 9
     - 11
     - 13
     - 25
     - ss_3v0_0c
     - extracted core
   * - gain error, gain 4 (gain_error_g4)
     - 0.045 %
     - 0.054 %
     - 0.059 %
     - 1 %
     - ff_3v6_0c
     - extracted core
   * - offset, input-referred sigma, gain 1 (offset_g1)
     -
     - 1.59 mV
     -
     - 3 mV
     - tt_3v3_27c, 30 seeds
     - extracted core
   * - offset, input-referred sigma, gain 4 (offset_g4)
     -
     - 0.59 mV
     -
     - 3 mV
     - tt_3v3_27c, 30 seeds
     - extracted core
   * - input-referred noise, gain 4, estimate (noise_g4)
     - 134 uV
     - 146 uV
     - 150 uV
     - 250 uV
     - ss_3v0_85c
     - extracted core, .noise estimate
   * - supply current with the 10 uA reference (supply)
     -
     - 181 uA
     -
     - 300 uA
     - tt_3v3_27c
     - extracted core
   * - worst output error over the frame sequence (function)
     - 0.052 %
     - 0.062 %
     - 0.081 %
     - 2 %
     - ss_3v0_85c
     - extracted core
   * - largest voltage across an analog device (device_voltage)
     - 3.06 V
     - 3.36 V
     - 3.66 V
     - 3.3 V, missed
     - ff_3v6_0c
     - extracted core

The settling rows are measured from the column step to the last exit from a 1 mV band around the value
at the end of a 1 us amplify window. The specification's column follower takes about 100 ns of each
settling time; the stage_settle rows run the same benches with the follower and its current ten times
larger at the same pin level, so that they measure the amplifier. The noise figure is an estimate:
ngspice has no periodic noise analysis, so the bench integrates .noise of the amplify circuit from 1
kHz to 1 GHz, adds the reset-phase noise at the virtual ground carried to the output by the capacitor
ratio, leaves out the column followers' own noise, and refers the sum to the input.

Model
-----

model/keacolumnamp.va is one OpenVAF Verilog-A module with the pins of the stage in the same order, so
that a deck swaps it in for the transistors (``N`` instance, ``.model`` card of type keacolumnamp,
loaded with ``pre_osdi``). It holds the capacitor array of both ranges, the reset switches, the reset
load, the output equalizer and the group switches as conductances driven smoothly by the clock voltage
(the equalizer's pulse ended by a copy of phase 1 delayed through an RC node), the range latch as two
held nodes, and an OTA with its transconductance, two poles, a Miller part of its input
capacitance, slew limits apart for the rising and the falling output in each RL state, an open-loop
gain that is a polynomial of the output difference, and a CMFB that holds the output common mode at
vdd/2.

The model bench (``model`` in signoff/keacolumnamp.toml, measure/model.py) fits it at each corner from
runs of the extracted core that it makes itself: the loop gain of each range as the stability benches
take it, the OTA's DC transfer and a large step in each RL state, the stage's switches and capacitors
in a network deck, and the equalizing pulse of the clock generator alone. It then runs settle_g1 and
settle_g4 through the same column fixture and ADC capacitors with the transistors and with the model,
with the specification's column and with the ten times stronger one, and prints the difference in
settling time. It also runs recovery_g4 with both and prints the two errors side by side, which no row
reads. Figures of the CI run, settling to 1 mV in ns, transistors / model:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - settle_g1
     - settle_g4
     - stage_settle_g1
     - stage_settle_g4
   * - tt_3v3_27c
     - 148.6 / 147.9
     - 102.4 / 102.1
     - 43.4 / 43.1
     - 34.1 / 33.6
   * - ss_3v0_85c
     - 174.7 / 173.9
     - 132.4 / 132.0
     - 49.3 / 50.0
     - 39.5 / 39.2
   * - ss_3v0_0c
     - 156.6 / 156.0
     - 105.8 / 105.4
     - 43.8 / 43.6
     - 36.8 / 36.4
   * - ff_3v6_0c
     - 129.6 / 128.8
     - 84.8 / 84.4
     - 43.3 / 43.1
     - 31.8 / 31.5
   * - worst error (limit 10%)
     - 0.60% (model_g1)
     - 0.39% (model_g4)
     - 1.57% (model_stage_g1)
     - 1.45% (model_stage_g4)

Fitted at tt_3v3_27c (model bench, same run):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - gain-1 RL (reset, gain 1)
     - gain-4 RL (gain-4 amplify)
   * - transconductance of a side
     - 0.60 mS
     - 1.37 mS
   * - poles of the OTA as the loop sees it
     - 214 and 312 MHz
     - 77 and 419 MHz
   * - open-loop DC gain, outputs at vdd/2
     - 73.1 dB
     - 80.3 dB
   * - output slew current, rising / falling
     - 75 / 44 uA
     - 162 / 58 uA

The rising output slews on the overdriven output mirror, the falling one on its CMFB-set sink. In
gain 4 the transistors overshoot by 1.25 mV after the full-scale step at tt_3v3_27c and the model by
1.30 mV, both just outside the 1 mV band; a change that moves either peak inside the band would move
the last exit by about 7 ns.

Transfer linearity
------------------

The transfer of both ranges is too long a record for CI, so it comes from the model: ``make
linearity`` (linearity/keacolumnamp.toml, measure/linearity.py) fits the model at tt_3v3_27c as the
model bench does, runs 64 frames in each range through it, each a single-sided falling column step from
zero to the full-scale 1.0 V output difference in an order that jumps across the range, and checks the
same sequence at 9 levels through the model and through the transistors (extracted core). The input
is the change of the pin difference from the end of reset to the end of amplify, the output the
difference at the end of amplify. Run on tree 06f1434:

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 14 17 17

   * - range
     - source
     - levels
     - gain
     - largest deviation from the best line
     - % of full scale
   * - gain 1
     - model
     - 64
     - 0.9995
     - 0.017 mV
     - 0.0017
   * - gain 1
     - model, check levels
     - 9
     - 0.9995
     - 0.017 mV
     - 0.0017
   * - gain 1
     - transistors, extracted core
     - 9
     - 0.9996
     - 0.009 mV
     - 0.0009
   * - gain 4
     - model
     - 64
     - 3.9974
     - 0.037 mV
     - 0.0037
   * - gain 4
     - model, check levels
     - 9
     - 3.9974
     - 0.038 mV
     - 0.0038
   * - gain 4
     - transistors, extracted core
     - 9
     - 3.9981
     - 0.054 mV
     - 0.0054

Both ranges are linear to better than 0.01% of full scale on the transistors and on the model. At that
level the model agrees with the transistors within a factor of two but does not follow their curvature;
its open-loop gain curve is fitted to the DC sweep of the extracted core, so that the figure is not
zero by construction. Linearity is characterised at tt_3v3_27c only.

Curves
------

The curves below are drawn by doc/figures.py from the runs of ``make figures`` (tree 28c9aa4, the same
circuit and layout as the CI run), each a ``signoff sim`` of one bench at one corner with the OTA core
extracted and the other blocks as schematics. Each picture names its run folders in its caption
line.

Settling of a full-scale single-sided step in gain 1 and gain 4, at tt_3v3_27c and ss_3v0_85c, with
the specification's column follower and with the ten times stronger one of the stage_settle rows; the
lower plot shows the last millivolts and the 1 mV band.

.. image:: settling_g1.png
   :width: 480

.. image:: settling_g4.png
   :width: 480

Loop gain and phase of the differential loop of each range in amplify, of the reset loop in both
ranges with the ADC switch closed and open, and of the common-mode loop in both ranges and phases, all
at tt_3v3_27c, broken at the OTA outputs with a Tian probe:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - loop
     - crossover
     - phase margin
     - picture
   * - gain 1, amplify
     - 34.8 MHz
     - 85.7 deg
     - loop_gain_g1.png
   * - gain 4, amplify
     - 34.0 MHz
     - 85.0 deg
     - loop_gain_g4.png
   * - reset, gain 1, ADC switch closed / open
     - 28.6 / 44.7 MHz
     - 77.9 / 74.3 deg
     - loop_gain_reset.png
   * - reset, gain 4, ADC switch closed / open
     - 29.2 / 44.3 MHz
     - 73.0 / 67.1 deg
     - loop_gain_reset.png
   * - common mode, amplify, gain 1 / gain 4
     - 22.0 / 24.4 MHz
     - 98.6 / 98.4 deg
     - loop_gain_common_mode.png
   * - common mode, reset, gain 1 / gain 4
     - 23.0 / 23.0 MHz
     - 101.5 / 102.3 deg
     - loop_gain_common_mode.png

.. image:: loop_gain_g1.png
   :width: 480

.. image:: loop_gain_g4.png
   :width: 480

.. image:: loop_gain_reset.png
   :width: 480

.. image:: loop_gain_common_mode.png
   :width: 480

Input-referred offset of the 30 fixed-seed mismatch samples at tt_3v3_27c (seeds 1 to 30): sigma
1.588 mV and mean -0.39 mV in gain 1, sigma 0.590 mV and mean 0.23 mV in gain 4.

.. image:: offset.png
   :width: 480

Input-referred noise density of the gain-4 amplify phase at tt_3v3_27c, the output density of .noise
divided by 4 with the column followers' own noise left out, as the noise row takes it: 63 nV/rtHz at
10 kHz, 26 at 100 kHz, 16 at 1 MHz and 13 at 10 MHz. The amplify phase alone integrates to 90 uV at
the input; with the reset phase's noise the row's estimate is 146 uV.

.. image:: noise_g4.png
   :width: 480

Layout
------

.. image:: ota_layout.png
   :width: 360

The picture is drawn by doc/figures.py (``make picture``) from build/gds/ota.gds.

The OTA core (58 by 65 um) is drawn by layout/ota_core.py from the kit's PCells: a common-centroid
input pair, loads and 3:1 mirrors in one common-centroid row, interdigitated sinks, the load resistors
in a column with dummies at both ends, the RL switches in a well of their own, and one substrate tie
for each NMOS band. signoff/ota.toml signs it off alone: the kit's DRC deck, LVS against spice/ota.sp,
extraction, and its open-loop DC gain in both RL states, 71.6 dB at ss_3v0_85c and 73.1 dB at
tt_3v3_27c against 66 dB. The other blocks are not drawn.

Limitations
-----------

- Device voltage: at 3.6 V every analog switch gate swings rail to rail from the sg13_hv logic and
  overshoots the supply by about 50 mV, so 34 switch devices see up to 3.66 V from gate to bulk at
  ff_3v6_0c, above the 3.3 V that the kit's hv MOS model states for its fit. The row device_voltage
  is unmet; three attempts with clamped gate-drive rails, recorded in doc/design_notes.rst, did not
  meet it over the supply range. It stays in signoff/pending as out of reach.
- Settling in gain 1 misses the specification's 150 ns stretch figure at ss_3v0_85c (174.7 ns), almost
  all of it the column follower's; the 250 ns limit is met at every corner.
- Offset and supply current are characterised at tt_3v3_27c only, as the specification judges them.
- Only the OTA core is drawn; every other block is simulated as its schematic with estimated wire
  loads.
