keacolumnamp
============

Column amplifier for CMOS image sensors, gains 1, 4 and 8, IHP SG13G2 sg13_hv, 3.0 to 3.6 V.

Description
-----------

keacolumnamp is the fully differential switched-capacitor amplifier of one image sensor column. In
the 100 ns reset phase it samples the pixel reset level of its two column lines on its input
capacitors; in the 300 ns amplify phase it drives the change to the signal level, times 1, 4 or 8, onto
a 2 pF ADC sampling capacitor on each output. Because the column stays connected through both phases,
the reset level cancels (correlated double sampling) and the amplifier's offset reaches the output
once, not multiplied by the gain.

The amplifier is a one-stage current-mirror OTA whose PMOS loads are self-biased through matched rppd
resistors (resistive local common-mode feedback) with 3:1 cascoded output mirrors, a switched-capacitor
common-mode feedback on the output sinks, a non-overlapping clock generator and a range latch. A
transmission gate across the outputs equalizes them for the first 6 to 12 ns of each reset phase, so
that a large frame does not leave the next one to slew back from the rails. The load resistor is
switched: gain-8 amplify runs on about 27 kOhm a side, gain-4 amplify on 18 kOhm, reset in every range
and gain 1 on 6 kOhm. The stage is built from
sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors only.

Figures in this sheet come from four sources, each named where it is used:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - source
     - what it is
   * - extracted core
     - the clean-clone CI run (``.ci/run``, ``signoff run signoff/keacolumnamp.toml``) on tree bba1556
       and the ``signoff run --release`` right after it in the same clone, which counted the same time
       points and iterations, with the OTA core extracted from build/gds/ota.gds (Magic, wiring capacitance) and every other
       block as its schematic with junction areas and estimated wire loads
   * - model
     - model/keacolumnamp.va, the Verilog-A model of the stage, fitted at each corner by the ``model``
       bench of the same CI run, by ``signoff sim`` of the ``model`` bench at the four CI corners on
       trees 7685c2d and 3e3e16a (section Model), or by ``make linearity`` at tt_3v3_27c (tree 3e3e16a)
   * - signoff sim
     - one-off ``signoff sim`` runs of one bench at one corner on a named tree, with the OTA core
       extracted and the other blocks as schematics: the timing table and the curves (``make
       figures``)
   * - schematic
     - one-off ``signoff sim`` runs recorded in doc/design_notes.rst

Block diagram
-------------

::

               Cs = 8 Cu                    Cf = 1 Cu + 1 Cu (gains 1, 4) + 6 Cu (gain 1)
    inp ─────────┤├──── xp ──┬──[ ota ]──┬──── outn ── 2 pF ADC
    inn ─────────┤├──── xn ──┘   │   │   └──── outp ── 2 pF ADC
                        reset switches xp-outn, xn-outp, and 1 pF across the outputs (ph1)
                        equalizer outp-outn, 8/16 um transmission gate (eq, start of ph1)
    clk ───[noc]──── ph1 ph2 eq (+ complements) ── reset switches, equalizer, cmfb, range latch
    range0 range1 ─[rangelatch]── g1 g8 (master in ph2, slave in ph1) ── group drivers, Cf group switches; with ph2, RL selects
    ibias ─[bias]── nbias ncasc pcasc ── ota, cmfb            [vcm] ── vdd/2 ── cmfb

Cu is a 75 fF cap_cmim (7.03 um), so Cs is 602 fF and Cf 75 fF in gain 8, 150 fF in gain 4 and
602 fF in gain 1. The feedback groups that a range leaves idle are cut from the virtual ground by a
series switch and have their floating plate tied to their output, through break-before-make switch
pairs (groupdrive). The unit was chosen for the column line as well as for noise (doc/design_notes.rst, Input capacitance). The
clock generator's phase 1 (ph1) is the reset phase, phase 2 (ph2) the
amplify phase. eq is the equalizing pulse at the start of phase 1, ended through an rhigh and cap_cmim
delay (50 kOhm, 200 fF).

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
     - column lines, each through Cs (602 fF) to the OTA input; driven by a source follower
   * - outp, outn
     - output
     - to the ADC sampling capacitors, 2 pF each; common mode vdd/2
   * - clk
     - input
     - high for the 100 ns reset phase, low for the 300 ns amplify phase
   * - range0, range1
     - input
     - range code range1 range0: 00 for gain 1, 01 for gain 4, 10 and 11 for gain 8; both bits taken
       at the rising clk edge and in force from that reset phase on
   * - ibias
     - input
     - 10 uA reference current into the pin

Timing
------

A frame is one clk period of 400 ns: clk high for 100 ns (reset), then low for 300 ns (amplify). The
sampling instant is the opening of the reset switches after clk falls. Figures from ``signoff sim`` of
the clocking bench at the four CI corners on tree 8762f36 (OTA core extracted, other blocks schematics),
but the capture instant, from a scratch deck of the logic (doc/design_notes.rst, Two-bit range latch
and group drivers):

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - parameter
     - min
     - typ
     - max
     - note
   * - range0 setup before the rising clk edge
     - 3.5 ns
     -
     -
     - applied at the limit by the bench
   * - range0 hold after the rising clk edge
     - 0 ns
     -
     -
     - applied at the limit by the bench
   * - range1 setup before the rising clk edge
     - 3.5 ns
     -
     -
     - applied at the limit by the bench
   * - range1 hold after the rising clk edge
     - 0 ns
     -
     -
     - applied at the limit by the bench
   * - capture instant of either bit before the rising clk edge
     - 1.22 ns
     - 1.57 to 1.76 ns
     - 2.42 ns
     - ff_3v6_0c to ss_3v0_85c; scratch deck
   * - input guard: column still after clk falls
     - 5 ns
     -
     -
     - all benches step 5 ns after clk falls
   * - clk falling to reset switches open
     - 0.56 ns
     - 0.70 ns
     - 0.94 ns
     - ff_3v6_0c to ss_3v0_85c; 2.5 ns allowed
   * - non-overlap gap between phases
     - 1.57 ns
     - 2.02 ns
     - 2.90 ns
     - 1 ns required
   * - g1, g8 and the group switch gates after ph1 rises
     - 1.65 ns
     - 2.18 ns
     - 3.16 ns
     - the latest move; 10 ns allowed
   * - break before make of the Cf group switches
     - 0.52 ns
     - 0.69 ns
     - 0.99 ns
     - from one switch's gates off to the other's on, at 10% of vdd; no overlap allowed
   * - equalizing pulse width, the narrower of eq and eqb
     - 6.1 ns
     - 8.4 ns
     - 12.1 ns
     - ff_3v6_0c to ss_3v0_0c; 5 ns required
   * - end of the equalizing pulse to reset switches starting to open
     - 84.6 ns
     - 88.6 ns
     - 91.6 ns
     - ss_3v0_0c to ff_3v6_0c; a pulse still conducting is counted

A range change during amplify takes effect at the next reset phase; one during reset waits a frame.
The clocking bench changes the code through every change between the three ranges, both bits at once
among them and 10 to 11 and back, at the setup limit and at the hold limit, and sweeps changes across
both clk edges. It counts a frame whose latch outputs, group switches or RL selects show another gain
than the pins, a latch output or group drive moving other than early in phase 1 or an RL select other
than at a ph2 edge, a glitch on any of them, and both switches of a Cf group conducting at once, beside
overlaps and missing phases. The same row counts the pulse that shorts the outputs early in each reset
phase: a frame without exactly one pulse, a pulse narrower than 5 ns between its half-supply crossings
(the narrower of eq and eqb), a pulse still conducting when the reset switch starts to open, and the
pulse conducting while phase 2 does. It counted 0 failures at every corner.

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
   * - load on each output (ADC sampling capacitor); the loop benches (stab) and the frame bench put
       it behind the ADC's sampling switch (NMOS 4/0.45 um, PMOS 8/0.4 um), the other benches tie it
       directly to the output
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
   * - input step at the pins, gain 8 (1.0 V output difference)
     -
     - 0.125
     -
     - V
   * - column source: sg13_hv follower W/L 2/0.5 um, 20 uA, 1 pF line
     -
     -
     -
     -

The benches drive each column line from that follower, with clk, range0 and range1 through 1 kOhm with 1 ns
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
     - 107.0 ns
     - 122.3 ns
     - 143.6 ns
     - 250 ns (150 ns stretch)
     - ss_3v0_85c
     - extracted core
   * - settling to 1 mV, gain 4, 1 V output (settle_g4)
     - 69.4 ns
     - 83.0 ns
     - 106.3 ns
     - 250 ns (150 ns stretch)
     - ss_3v0_85c
     - extracted core
   * - settling to 1 mV, gain 8, 1 V output (settle_g8)
     - 72.9 ns
     - 87.7 ns
     - 114.2 ns
     - 250 ns (150 ns stretch)
     - ss_3v0_85c
     - extracted core
   * - settling, gain 1, column ten times stronger (stage_settle_g1)
     - 34.2 ns
     - 42.5 ns
     - 44.1 ns
     - 100 ns
     - ss_3v0_85c
     - extracted core
   * - settling, gain 4, column ten times stronger (stage_settle_g4)
     - 33.0 ns
     - 36.7 ns
     - 41.6 ns
     - 100 ns
     - ss_3v0_85c
     - extracted core
   * - settling, gain 8, column ten times stronger (stage_settle_g8)
     - 41.0 ns
     - 45.0 ns
     - 47.3 ns
     - 100 ns
     - ss_3v0_0c
     - extracted core
   * - phase margin, gain 1, ADC capacitor behind its closed switch (pm_g1)
     - 85.4 deg
     - 86.7 deg
     - 90.1 deg
     - 55 deg min
     - ff_3v6_0c
     - extracted core
   * - phase margin, gain 4, ADC capacitor behind its closed switch (pm_g4)
     - 80.5 deg
     - 83.1 deg
     - 89.3 deg
     - 55 deg min
     - ff_3v6_0c
     - extracted core
   * - phase margin, gain 8, ADC capacitor behind its closed switch (pm_g8)
     - 81.7 deg
     - 84.4 deg
     - 90.3 deg
     - 55 deg min
     - ff_3v6_0c
     - extracted core
   * - loop crossover, gain 4
     - 24.1 MHz
     - 27.7 MHz
     - 30.5 MHz
     -
     -
     - extracted core
   * - loop crossover, gain 8
     - 16.1 MHz
     - 19.2 MHz
     - 21.0 MHz
     -
     -
     - extracted core
   * - phase margin, reset loop, every range, ADC switch on and off (pm_reset)
     - 61.0 deg
     - 63.7 deg
     - 65.9 deg
     - 45 deg min
     - ss_3v0_0c
     - extracted core
   * - phase margin, common-mode loop, every range and both phases, reset also with the ADC switch open (pm_cm)
     - 91.2 deg
     - 92.2 deg
     - 94.7 deg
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
     - 0.155 %
     - 0.167 %
     - 0.179 %
     - 1 %
     - ss_3v0_85c
     - extracted core
   * - gain error, gain 8 (gain_error_g8)
     - 0.279 %
     - 0.294 %
     - 0.313 %
     - 1 %
     - ss_3v0_85c
     - extracted core
   * - offset, input-referred sigma, gain 1 (offset_g1)
     -
     - 1.61 mV
     -
     - 3 mV
     - tt_3v3_27c, 30 seeds
     - extracted core
   * - offset, input-referred sigma, gain 4 (offset_g4)
     -
     - 0.78 mV
     -
     - 3 mV
     - tt_3v3_27c, 30 seeds
     - extracted core
   * - offset, input-referred sigma, gain 8 (offset_g8)
     -
     - 0.92 mV
     -
     - 3 mV
     - tt_3v3_27c, 30 seeds
     - extracted core
   * - input-referred noise, gain 4, estimate (noise_g4)
     - 194 uV
     - 212 uV
     - 216 uV
     - 250 uV
     - ss_3v0_85c
     - extracted core, .noise estimate
   * - input-referred noise, gain 8, estimate (noise_g8)
     - 184 uV
     - 202 uV
     - 206 uV
     - 250 uV
     - ff_3v6_0c
     - extracted core, .noise estimate
   * - supply current with the 10 uA reference (supply)
     -
     - 185 uA
     -
     - 300 uA
     - tt_3v3_27c
     - extracted core
   * - worst output error over the frame sequence, every range (function)
     - 0.279 %
     - 0.296 %
     - 0.313 %
     - 2 %
     - ss_3v0_85c
     - extracted core
   * - largest voltage across an analog device (device_voltage)
     - 3.04 V
     - 3.34 V
     - 3.66 V
     - 3.3 V, missed
     - ff_3v6_0c
     - extracted core

The settling rows are measured from the column step to the last exit from a 1 mV band around the value
at the end of a 1 us amplify window. The specification's column follower takes about 100 ns of each
settling time; the stage_settle rows run the same benches with the follower and its current ten times
larger at the same pin level, so that they measure the amplifier. The noise figure is an estimate:
ngspice has no periodic noise analysis, so the bench integrates .noise of the amplify circuit from 1
kHz to 1 GHz, adds the reset-phase noise at the virtual ground carried to the output by the ratio from
x to the output, leaves out the column followers' own noise, and refers the sum to the input. The
ratio is measured at each corner in a transient of the same deck, in which a known current at the
OTA's mirror nodes moves x in two reset phases; it counts the OTA's input pair, the switches and the
wiring at x beside Cs, (Cs + Cx)/Cf, 5.5 to 5.9 at gain 4 and 10.7 to 11.6 at gain 8 against the 4 and 8 of
Cs/Cf.

The margins pm_g1, pm_g4 and pm_g8 and the loop crossovers are measured with each 2 pF ADC capacitor
behind the ADC's closed sampling switch, as the stab bench loads the outputs. The switch's
on-resistance in series with the capacitor puts a zero near the loop crossover, which adds phase there,
so a capacitor tied directly to the output, or a switch of lower resistance, gives a lower margin.

The figures above are from the CI run on tree bba1556, with the 75 fF unit capacitor, the output
equalizer, which is open in amplify and adds about 8 fF to each output, and the top cell's estimate of
the coupling from each x to the outputs (0.2 fF to its own feedback output, 0.05 fF to the other),
which accounts for about 0.1% of gain_error_g4 and 0.2% of gain_error_g8. Each femtofarad more from x
to its own feedback output lowers the gain-8 gain by 1.3% (design notes, Gain 8). pm_reset is lowest in
gain-8 reset with the ADC switch open, and pm_cm in gain-1 reset with the ADC switch open. A sigma of 30
samples has a standard error of about 13%; offset_g1 read 2.11 mV with the same seeds before gain 8
added devices, and 100 samples gave 1.84 mV on tree 290b59e. The reset recovery rows are in the next
section.

Reset recovery
--------------

After a frame that drives the outputs to the rails, the reset phase has the most to undo: the outputs
must return to the virtual grounds, which the reset switches tie to them and which pull on the column
lines through Cs while the column settles. The output equalizer (xequalize, a transmission gate of 8 um
NMOS and 16 um PMOS across outp and outn) shorts the outputs at the start of every reset phase. Its
pulse comes from the clock generator: it starts with phase 1, so only after phase 2 is off, and ends
when phase 1, delayed through 50 kOhm of rhigh and 200 fF of cap_cmim, crosses an inverter threshold.
The clocking bench measured it on tree ac19605 (signoff sim, OTA core extracted, other blocks
schematic):

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - corner
     - pulse width
     - pulse end to reset switches starting to open
   * - ff_3v6_0c
     - 6.1 ns
     - 91.6 ns
   * - tt_3v3_27c
     - 8.4 ns
     - 88.6 ns
   * - ss_3v0_85c
     - 10.6 ns
     - 85.2 ns
   * - ss_3v0_0c
     - 12.1 ns
     - 84.6 ns

Five rows judge the recovery. Each bench (benches/recovery_g4.sp, memory_g1.sp, memory_g4.sp) runs
two frames of pre-roll, a reference frame, then a large frame on each side in turn, inn falling and
then inp falling, each followed by the measured frame; measure/recovery.py takes the measured frame's
output at its end against the reference frame's, and the row judges the worse side. recovery_g8 and
memory_g8 run the gain-4 decks with range1=1 and the gain-8 full scale, 125 mV at the pins. Figures
from the CI run on tree bba1556 (extracted core, 75 fF unit); the last two columns are ss_3v0_85c with
the 126.5 fF unit (``signoff sim`` on tree ac19605) and before the equalizer (tree 50d5318), in gains 1
and 4 only:

.. list-table::
   :header-rows: 1
   :widths: 28 8 9 9 9 9 14 14

   * - row
     - limit
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
     - ss_3v0_85c, 126.5 fF unit
     - ss_3v0_85c, no equalizer
   * - recovery_g4: a +250 mV gain-4 frame after a frame four times full scale (1 V falling at one pin)
     - 2 mV
     - 0.040 mV
     - 0.47 mV
     - 0.062 mV
     - 0.003 mV
     - 3.05 mV, missed
     - 75.6 mV
   * - recovery_g8: a +125 mV gain-8 frame after a frame four times full scale (500 mV falling at one pin)
     - 2 mV
     - 0.057 mV
     - 0.69 mV
     - 0.090 mV
     - 0.005 mV
     -
     -
   * - memory_g1: a zero gain-1 frame after a 1 V full-scale frame
     - 1 mV
     - 0.009 mV
     - 0.10 mV
     - 0.013 mV
     - 0.001 mV
     - 0.89 mV
     - 1.65 mV
   * - memory_g4: a zero gain-4 frame after a 250 mV full-scale frame
     - 1 mV
     - 0.015 mV
     - 0.18 mV
     - 0.024 mV
     - 0.001 mV
     - 1.11 mV, missed
     - 2.69 mV
   * - memory_g8: a zero gain-8 frame after a 125 mV full-scale frame
     - 1 mV
     - 0.020 mV
     - 0.23 mV
     - 0.031 mV
     - 0.002 mV
     -
     -

The column's own settling sets what is left. In the measured frame the column line returns by 1 V (or
250 mV) during reset, and its follower settles with a tail of about 18 ns at ss_3v0_85c on its 1 pF
line and Cs. With Cs at 1 pF that left 3.05 and 1.11 mV at ss_3v0_85c and both rows out of reach; the
75 fF unit (Cs 602 fF) meets both at every corner, and they gate. memory_g1 is met at every corner.

The curve shows the output difference through the reset phase after the inn overload of recovery_g4,
with the reference frame's reset phase dashed, at tt_3v3_27c and ss_3v0_85c (``make figures``, tree
2613ae8, read off its recovery.txt). The equalizer brings the output difference from 3.24 V and 2.94 V
to within 100 mV 6.3 and 8.8 ns into the phase. The column's return then pulls the virtual grounds and
the outputs down to -62 and -85 mV, at 17 and 23 ns, and the rest of the phase is the column settling:
when clk falls the output difference is 0.002 mV (tt_3v3_27c) and 0.05 mV (ss_3v0_85c) from the
reference frame's. The column's travel left after the sampling instant reaches the output times 4 in
amplify, and the frames end 0.04 and 0.47 mV from the reference. At gain 8 the overload is 500 mV at
one pin, half of gain 4's, and what the column leaves reaches the output times 8; recovery_g8 reads
0.69 mV at ss_3v0_85c, about 1.5 times recovery_g4.

.. image:: recovery.png
   :width: 480

Model
-----

model/keacolumnamp.va is one OpenVAF Verilog-A module with the pins of the stage in the same order, so
that a deck swaps it in for the transistors (``N`` instance, ``.model`` card of type keacolumnamp,
loaded with ``pre_osdi``). It holds the capacitor array of the three ranges, the reset switches, the
reset load, the output equalizer and the group switches as conductances driven smoothly by the clock
voltage (the equalizer's pulse ended by a copy of phase 1 delayed through an RC node), the range latch as
two bits of two held nodes each, bit4 (range0 or range1) and bit8 (range1), and an OTA with its
transconductance, two poles, a Miller part of its input capacitance, slew limits apart for the rising
and the falling output, and an open-loop gain that is a polynomial of the output difference, in each of
its three RL states (gain 1 and reset, gain-4 amplify, gain-8 amplify), and a CMFB that holds the output
common mode at vdd/2. The sampling capacitor, the fixed feedback unit, the one-unit group (gains 1 and
4), the six-unit group (gain 1), the coupling of x to each output and the reset load are parameters of
their own, not multiples of one unit, since the arrays are built of 75 fF units and the CMFB's capacitors
and the reset load of 126.5 fF units.

The model bench (``model`` in signoff/keacolumnamp.toml, measure/model.py) fits it at each corner from
runs of the extracted core that it makes itself: the loop gain of each range as the stability benches
take it, the OTA's DC transfer and a large step in each RL state, the stage's switches in a network
deck, and the equalizing pulse of the clock generator alone. The same network deck measures the
capacitors from the circuit rather than from copies of their sizes: the sampling capacitor and the
feedback of each range from instances of capbank with that range's group selects, the loads at x, y
and z from instances of capbank, the CMFB's sense capacitance from an instance of cmfb in amplify, and
the reset load and the coupling of x to the outputs from their capacitor lines in
spice/keacolumnamp.sp, which measure.model copies into the deck. It stops if the array's ratios miss
gain 8, 4 or 1 by more than 2%, or if a unit or a load is out of its range:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - capacitor
     - drawn
     - range the bench accepts
   * - array unit (Cs / 8)
     - cap_cmim 7.03 um, 75.3 fF
     - 50 to 160 fF
   * - CMFB unit (sense capacitance / 4)
     - cap_cmim 9.13 um, 126.5 fF
     - 100 to 160 fF
   * - reset load
     - 8 units of 9.13 um, 1.01 pF
     - 0.8 to 1.3 pF
   * - loads at x, y and z
     - wiring estimates and switch junctions
     - 0.5 to 50 fF
   * - coupling of x to each output
     - wiring estimates of the top cell
     - 0 to 5 fF

It then runs settle_g1, settle_g4 and the gain-8 settling deck (settle_g4 with range1=1 and
full_scale=0.149, as the rows settle_g8 and stage_settle_g8 run it) through the same column fixture and
ADC capacitors with the transistors and with the model, with the specification's column and with the
ten times stronger one, and prints the difference in settling time. It also runs recovery_g4 with both
and prints the two errors side by side, which no row reads.

The figures below come from ``signoff sim signoff/keacolumnamp.toml model`` at each CI corner, one
corner at a time, on tree 7685c2d (tt_3v3_27c, ss_3v0_85c) and 3e3e16a (ss_3v0_0c, ff_3v6_0c, the same
circuit, model and scripts): the model against the extracted ota core with its drawn gain-8 segment of
34 um, the other blocks as schematics with junction areas and estimated wire loads. Settling to 1 mV in
ns, transistors / model:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - settle_g1
     - settle_g4
     - settle_g8
     - stage_settle_g1
     - stage_settle_g4
     - stage_settle_g8
   * - tt_3v3_27c
     - 122.3 / 121.7
     - 83.0 / 82.7
     - 87.7 / 87.3
     - 42.5 / 42.3
     - 36.7 / 36.7
     - 45.0 / 45.5
   * - ss_3v0_85c
     - 143.6 / 142.9
     - 106.3 / 106.0
     - 114.2 / 113.8
     - 44.1 / 43.3
     - 41.6 / 41.7
     - 46.8 / 47.3
   * - ss_3v0_0c
     - 128.7 / 128.1
     - 85.0 / 84.7
     - 88.7 / 88.4
     - 34.2 / 33.5
     - 36.8 / 36.6
     - 47.3 / 47.8
   * - ff_3v6_0c
     - 107.0 / 106.3
     - 69.4 / 69.1
     - 72.9 / 72.5
     - 41.6 / 41.5
     - 33.0 / 33.0
     - 41.0 / 41.5
   * - worst error (limit 10%)
     - 0.66% (model_g1), ff_3v6_0c
     - 0.46% (model_g4), ff_3v6_0c
     - 0.46% (model_g8), ff_3v6_0c
     - 2.08% (model_stage_g1), ss_3v0_0c
     - 0.41% (model_stage_g4), ss_3v0_0c
     - 1.11% (model_stage_g8), ff_3v6_0c

recovery_g4 through the transistors and through the model, same runs: 0.040 / 0.041 mV at
tt_3v3_27c, 0.47 / 0.48 mV at ss_3v0_85c, 0.062 / 0.064 mV at ss_3v0_0c and 0.0033 / 0.0034 mV at
ff_3v6_0c.

Capacitors measured in the same runs (the corner's cap setting moves every cap_cmim alike):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - capacitor
     - tt_3v3_27c
     - ss_3v0_85c
     - ss_3v0_0c
     - ff_3v6_0c
   * - sampling, Cs
     - 602.0 fF
     - 661.5 fF
     - 661.3 fF
     - 542.7 fF
   * - fixed feedback unit, gain 8
     - 75.3 fF
     - 82.7 fF
     - 82.7 fF
     - 67.8 fF
   * - one-unit group, gains 1 and 4
     - 75.3 fF
     - 82.7 fF
     - 82.7 fF
     - 67.8 fF
   * - six-unit group, gain 1
     - 451.5 fF
     - 496.0 fF
     - 495.9 fF
     - 407.0 fF
   * - x to its own feedback output / to the other output
     - 0.20 / 0.05 fF
     - 0.22 / 0.055 fF
     - 0.22 / 0.055 fF
     - 0.18 / 0.045 fF
   * - loads at x, y, z
     - 19.3, 12.2, 7.2 fF
     - 21.1, 13.4, 7.8 fF
     - 21.0, 13.4, 7.8 fF
     - 17.7, 11.1, 6.6 fF
   * - CMFB sense, both outputs to cmc
     - 506.0 fF
     - 556.1 fF
     - 555.9 fF
     - 455.9 fF
   * - reset load
     - 1012 fF
     - 1112 fF
     - 1112 fF
     - 912 fF
   * - array unit / CMFB unit
     - 75.3 / 126.5 fF
     - 82.7 / 139.0 fF
     - 82.7 / 139.0 fF
     - 67.8 / 114.0 fF

Fitted at tt_3v3_27c (same run):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - parameter
     - gain-1 RL (reset, gain 1)
     - gain-4 RL (gain-4 amplify)
     - gain-8 RL (gain-8 amplify)
   * - transconductance of a side
     - 0.59 mS
     - 1.46 mS
     - 1.98 mS
   * - poles of the OTA as the loop sees it
     - 207 and 317 MHz
     - 70 and 415 MHz
     - 51 and 426 MHz
   * - loop crossover, phase margin
     - 31.3 MHz, 86.7 deg
     - 27.7 MHz, 83.1 deg
     - 19.2 MHz, 84.4 deg
   * - open-loop DC gain, outputs at vdd/2
     - 73.1 dB
     - 80.9 dB
     - 83.6 dB
   * - output slew current, rising / falling
     - 75 / 44 uA
     - 171 / 58 uA
     - 205 / 58 uA

The rising output slews on the overdriven output mirror, the falling one on its CMFB-set sink. With
the ten times stronger column the transistors overshoot the full-scale step by 4.24 mV at gain 4 and
1.78 mV at gain 8 at tt_3v3_27c, and the model by 4.20 and 1.66 mV; by 12.7 and 6.24 mV against 12.3 and
5.58 mV at ss_3v0_0c, where the gain-1 step overshoots by 0.49 and 0.61 mV; at ss_3v0_85c the gain-8
peaks are 0.11 and 0.14 mV, inside the band. At every corner the two peaks of a run lie on the same side
of the band; a peak that crossed it would move the last exit, so the stage_settle agreement rests on
that.

Transfer linearity
------------------

The transfer of the three ranges is too long a record for CI, so it comes from the model: ``make
linearity`` (linearity/keacolumnamp.toml, measure/linearity.py) fits the model at tt_3v3_27c as the
model bench does, runs 64 frames in each range through it, each a single-sided falling column step from
zero to the full-scale 1.0 V output difference (gate steps of 1.19, 0.298 and 0.149 V in gains 1, 4
and 8, as the settling decks take them) in an order that jumps across the range, and checks the same
sequence at 9 levels through the model and through the transistors (extracted core). The input is the
change of the pin difference from the end of reset to the end of amplify, the output the difference at
the end of amplify. Run on tree 3e3e16a, with the ota core extracted with its drawn gain-8 segment of
34 um and the other blocks as schematics:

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
     - 0.9992
     - 0.0027 mV
     - 0.00027
   * - gain 1
     - model, check levels
     - 9
     - 0.9992
     - 0.0024 mV
     - 0.00024
   * - gain 1
     - transistors, extracted core
     - 9
     - 0.9994
     - 0.0025 mV
     - 0.00025
   * - gain 4
     - model
     - 64
     - 3.9933
     - 0.0049 mV
     - 0.00049
   * - gain 4
     - model, check levels
     - 9
     - 3.9933
     - 0.0041 mV
     - 0.00041
   * - gain 4
     - transistors, extracted core
     - 9
     - 3.9944
     - 0.0047 mV
     - 0.00047
   * - gain 8
     - model
     - 64
     - 7.9763
     - 0.0065 mV
     - 0.00065
   * - gain 8
     - model, check levels
     - 9
     - 7.9763
     - 0.0056 mV
     - 0.00056
   * - gain 8
     - transistors, extracted core
     - 9
     - 7.9788
     - 0.0065 mV
     - 0.00065

The three ranges are linear to better than 0.001% of full scale on the transistors and on the model. At
the 9 check levels the model's deviation from its best line follows the transistors' bow level by level
within 0.53, 0.61 and 0.89 uV in gains 1, 4 and 8; its open-loop gain curve is fitted to the DC sweep of
the extracted core in each RL state, so the figure is not zero by construction. The model's gain lies
0.013%, 0.027% and 0.032% below the transistors' in gains 1, 4 and 8. Gain 8 is 0.27% under 8 on the
transistors: the top cell's estimate of the coupling of x to the outputs, 0.15 fF net on the 75.3 fF
unit, takes 0.2%, and the finite loop gain most of the rest. The record on tree 89bcc5f, before the fixed feedback pair
was split for gain 8, gave gains of 0.9996 and 3.9983 on the transistors, with deviations of 0.0025 and
0.0049 mV. The record on tree 06f1434, before the output equalizer and with the 126.5 fF unit, gave 0.009
and 0.054 mV on the transistors and 0.017 and 0.037 mV on the model (gain 1, gain 4); which of the two
changes lowered the deviations was not run apart. Linearity is characterised at tt_3v3_27c only.

Curves
------

The curves below and the recovery curve above are drawn by doc/figures.py from the runs of ``make
figures`` on tree 2613ae8, each a ``signoff sim`` of one bench at one corner with the OTA core extracted
and the other blocks as schematics. That tree has the circuit and layout of the CI run on tree bba1556,
and the settling times, loop figures, offsets and noise estimate of the two runs agree to the digits
given here. Each picture names its run folders and tree in its caption line.

Settling of a full-scale single-sided step in each range, at tt_3v3_27c and ss_3v0_85c, with the
specification's column follower and with the ten times stronger one of the stage_settle rows; the lower
plot shows the last millivolts and the 1 mV band. The gain-8 runs are the gain-4 deck with range1=1 and
a 125 mV step at the pin.

.. image:: settling_g1.png
   :width: 480

.. image:: settling_g4.png
   :width: 480

.. image:: settling_g8.png
   :width: 480

Loop gain and phase of the differential loop of each range in amplify, of the reset loop in every
range with the ADC switch closed and open, and of the common-mode loop in every range and both phases,
in reset also with the ADC switch open, all at tt_3v3_27c, broken at the OTA outputs with a Tian probe,
with each 2 pF ADC capacitor behind the ADC's sampling switch, closed unless the row says open:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - loop
     - crossover
     - phase margin
     - picture
   * - gain 1, amplify
     - 31.3 MHz
     - 86.7 deg
     - loop_gain_g1.png
   * - gain 4, amplify
     - 27.7 MHz
     - 83.1 deg
     - loop_gain_g4.png
   * - gain 8, amplify
     - 19.2 MHz
     - 84.4 deg
     - loop_gain_g8.png
   * - reset, gain 1, ADC switch closed / open
     - 30.6 / 47.4 MHz
     - 75.3 / 70.7 deg
     - loop_gain_reset.png
   * - reset, gain 4, ADC switch closed / open
     - 31.6 / 48.7 MHz
     - 72.2 / 64.8 deg
     - loop_gain_reset.png
   * - reset, gain 8, ADC switch closed / open
     - 32.0 / 49.5 MHz
     - 71.9 / 63.7 deg
     - loop_gain_reset.png
   * - common mode, amplify, gain 1 / 4 / 8
     - 23.2 / 25.1 / 25.6 MHz
     - 98.1 / 98.8 / 99.2 deg
     - loop_gain_common_mode.png
   * - common mode, reset, gain 1 / 4 / 8
     - 24.0 / 23.9 / 23.8 MHz
     - 99.7 / 99.9 / 99.8 deg
     - loop_gain_common_mode.png
   * - common mode, reset, ADC switch open, gain 1 / 4 / 8
     - 101.3 / 109.7 / 107.6 MHz
     - 92.2 / 99.6 / 101.8 deg
     - loop_gain_common_mode.png

.. image:: loop_gain_g1.png
   :width: 480

.. image:: loop_gain_g4.png
   :width: 480

.. image:: loop_gain_g8.png
   :width: 480

.. image:: loop_gain_reset.png
   :width: 480

.. image:: loop_gain_common_mode.png
   :width: 480

Input-referred offset of the 30 fixed-seed mismatch samples at tt_3v3_27c (seeds 1 to 30): sigma
1.611 mV and mean 0.55 mV in gain 1, sigma 0.780 mV and mean -0.06 mV in gain 4. offset_g8 (0.92 mV in
CI) is not drawn. A sigma from 30 samples has a standard error of about 13%.

.. image:: offset.png
   :width: 480

Input-referred noise density of the gain-4 amplify phase at tt_3v3_27c, the output density of .noise
divided by 4 with the column followers' own noise left out, as the noise row takes it: 58 nV/rtHz at
10 kHz, 29 at 100 kHz, 18 at 1 MHz and 16 at 10 MHz. The amplify phase alone integrates to 104 uV at
the input; with the reset phase's noise, carried by the ratio measured at x, the row's estimate is
212 uV. The gain-8 noise (noise_g8) is not drawn.

.. image:: noise_g4.png
   :width: 480

Layout
------

.. image:: ota_layout.png
   :width: 360

The picture is drawn by doc/figures.py (``make picture``) from build/gds/ota.gds.

The OTA core (68 by 65 um) is drawn by layout/ota_core.py from the kit's PCells: a common-centroid
input pair, loads and 3:1 mirrors in one common-centroid row, interdigitated sinks, the load resistors
in a column with dummies at both ends, each side's three segments folded so that they close in the
middle, the gain-4 and gain-8 bypass pairs in a well of their own, and one substrate tie for each NMOS
band. signoff/ota.toml signs it off alone: the kit's DRC deck, LVS against spice/ota.sp, extraction, and
its open-loop DC gain in the three RL states, at worst 71.7 dB at ss_3v0_85c and 73.1 dB at tt_3v3_27c
against 66 dB, both in the gain-1 state. The other blocks are not drawn.

Limitations
-----------

- Device voltage: at 3.6 V every analog switch gate swings rail to rail from the sg13_hv logic and
  overshoots the supply by about 50 mV, so 38 switch devices, the equalizer's two among them at 3.63 V
  (stress bench on tree df46041), see up to 3.66 V from gate to bulk at ff_3v6_0c, above the 3.3 V
  that the kit's hv MOS model states for its fit. The row device_voltage is unmet; three attempts
  with clamped gate-drive rails, recorded in doc/design_notes.rst, did not meet it over the supply
  range. It stays in signoff/pending as out of reach.
- Noise: the figure is an estimate from .noise of the static amplify and reset phases, since ngspice
  has no periodic noise analysis. The 75 fF unit was chosen to keep noise_g4 within 210 uV; with the
  gain-8 group switch at x it reads 216 uV at worst, 14% under the 250 uV limit, and noise_g8 206 uV.
  A smaller unit trades noise for column settling.
- Gain 8: Cf is one 75 fF unit, so every femtofarad between a virtual ground and its own feedback
  output lowers the gain-8 gain by 1.3%. The top cell carries an estimate of that coupling; the
  capacitor arrays are not drawn yet, and gain_error_g8 has about 0.5 fF left for them.
- Offset and supply current are characterised at tt_3v3_27c only, as the specification judges them.
- Only the OTA core is drawn; every other block is simulated as its schematic with estimated wire
  loads.
