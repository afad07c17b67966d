# keacolumnamp

keacolumnamp is the column programmable-gain amplifier of a CMOS image sensor readout in IHP SG13G2, built from sg13_hv devices only for 3.0 to 3.6 V and 0 to 85 C. It is a fully differential switched-capacitor stage with gains of 1, 4 and 8. In the 100 ns reset phase it samples the pixel reset level on its input capacitors, and in the 300 ns amplify phase it drives the change to the signal level, times the gain, onto a 2 pF ADC sampling capacitor on each output (correlated double sampling). The OTA is a one-stage current-mirror amplifier whose PMOS loads are self-biased through matched rppd resistors (resistive local common-mode feedback), with 3:1 cascoded output mirrors. The load resistor is switched with the range, so each gain gets its own balance of loop gain against the internal pole.

Every block is transistors and every row of the specification that concerns transistors has its bench. The OTA core, with its load resistors and their switches, is drawn by layout/ota_core.py from the kit's PCells and signed off alone (signoff/ota.toml); every bench of the stage runs with it extracted, and the other blocks as schematics with junction areas and estimated wire loads. The load resistor has three segments: gain 1 runs on the first, 6 kOhm a side, gain-4 amplify adds the second, to 18 kOhm, and gain-8 amplify the third, to about 27 kOhm, whose length was swept on the extracted core for the shortest stage settling (doc/design_notes.rst, Gain-8 load resistor). In reset every range runs on the gain-1 resistor, which keeps the reset loop's margin. The Verilog-A model of the stage, model/keacolumnamp.va, is fitted at each corner from runs of the extracted core, with every capacitor measured from the cells that hold it, and agrees with the transistors on settling time within 2.1% at every CI corner (doc/datasheet.rst, Model). doc/datasheet.rst is the datasheet. The unit capacitor Cu is 75 fF (cap_cmim 7.03 um), the smallest of a sweep on the extracted core whose noise, counted with everything at the virtual ground, stays within a 210 uV design bound at every corner; the lighter column line it gives meets the reset recovery rows and the 150 ns settling stretch at every corner (doc/design_notes.rst, Input capacitance). One row is unmet: device_voltage is out of reach in this revision, with three recorded attempts (signoff/pending, signoff/records/).

```
            Cs = 8 Cu, Cu = 75 fF        Cf = 1 Cu + 1 Cu (gains 1, 4) + 6 Cu (gain 1)
 inp ─────────┤├──── xp ──┬──[ ota ]──┬──── outn ── 2 pF ADC
 inn ─────────┤├──── xn ──┘   │   │   └──── outp ── 2 pF ADC
                     reset switches xp-outn, xn-outp, and 1 pF across the outputs (ph1)
                     equalizer outp-outn, 8/16 um transmission gate (eq, start of ph1)
 clk ───[noc]──── ph1 ph2 eq (+ complements) ── reset switches, equalizer, cmfb, range latch
 range0 range1 ─[rangelatch]── g1 g8 (master in ph2, slave in ph1) ── [groupdrive] ── Cf group switches; with ph2, RL selects
 ibias ─[bias]── nbias ncasc pcasc ── ota, cmfb            [vcm] ── vdd/2 ── cmfb
```

## Results

Every figure below comes from the clean-clone run of .ci/run on tree bba1556 and from `signoff run signoff/keacolumnamp.toml --release` in the same clone right after it, which ran every bench again and counted the same transient time points and iterations (1679461 and 5300837), so its figures are the CI run's. The OTA core is extracted from build/gds/ota.gds (Magic, wiring capacitance) and every other block is its schematic with junction areas and estimated wire loads. Offset rows are the sigma of 30 fixed-seed mismatch samples at tt_3v3_27c on that netlist. The noise figures are estimates from .noise plus sampled kT/C, with the reset-phase noise at x carried to the output by the ratio measured in the circuit.

| row | limit | tt_3v3_27c | worst corner | source | model at tt_3v3_27c, worst corner |
|---|---|---|---|---|---|
| settle_g1, settling to 1 mV, gain 1 | 250 ns | 122.3 ns | 143.6 ns, ss_3v0_85c | extracted core | 121.7 ns, 142.9 ns |
| settle_g4, settling to 1 mV, gain 4 | 250 ns | 83.0 ns | 106.3 ns, ss_3v0_85c | extracted core | 82.7 ns, 106.0 ns |
| settle_g1_stretch (printed only) | 150 ns | 122.3 ns | 143.6 ns, ss_3v0_85c | extracted core | |
| settle_g4_stretch (printed only) | 150 ns | 83.0 ns | 106.3 ns, ss_3v0_85c | extracted core | |
| pm_g1, differential loop, gain 1, ADC capacitor behind its closed switch | 55 deg min | 86.7 deg | 85.4 deg, ff_3v6_0c | extracted core | |
| pm_g4, differential loop, gain 4, ADC capacitor behind its closed switch | 55 deg min | 83.1 deg | 80.5 deg, ff_3v6_0c | extracted core | |
| pm_reset, reset loop, every range, ADC switch on and off | 45 deg min | 63.7 deg | 61.0 deg, ss_3v0_0c | extracted core | |
| pm_cm, common-mode loop, every range and both phases, reset also with the ADC switch open | 45 deg min | 92.2 deg | 91.2 deg, ff_3v6_0c | extracted core | |
| startup, frames after a 2 us ramp | 25 | 11 | 13, ss_3v0_0c | extracted core | |
| gain_error_g4 | 1 % | 0.167 % | 0.179 %, ss_3v0_85c | extracted core | |
| offset_g1, input-referred sigma | 3 mV | 1.61 mV | (typical only) | extracted core | |
| offset_g4, input-referred sigma | 3 mV | 0.78 mV | (typical only) | extracted core | |
| noise_g4, input-referred, estimate from .noise | 250 uV | 212 uV | 216 uV, ss_3v0_85c | extracted core | |
| supply, with the 10 uA reference | 300 uA | 185 uA | (typical only) | extracted core | |
| function_tt and function, frame error, gain-8 frames included | 2 % | 0.296 % | 0.313 %, ss_3v0_85c | extracted core | |
| clocking, sequence violations of both range bits, group switches and RL selects, equalizing pulse included | 0 | 0 | 0 at every corner | extracted core | |
| model_g1, model_g4: model against transistors, settling time | 10 % | 0.52 %, 0.37 % | 0.66 %, ff_3v6_0c; 0.46 %, ff_3v6_0c | model and extracted core | |

gain_error_g4 reads 0.167% where it read 0.071% before gain 8 was built, since the top cell's wire estimate now carries 0.2 fF from each x to its own feedback output and 0.05 fF to the other (design review, N2); with those four couplings at zero the gain bench gave 0.067% (design notes, Gain 8). offset_g1 reads 1.61 mV against 2.11 mV before with the same 30 seeds; the range latch, the group drivers and the third RL segment add devices, so the seeds draw other values, and a sigma of 30 samples has a standard error of about 13% (100 samples gave 1.84 mV on tree 290b59e, before gain 8). noise_g4 reads 216 uV at ss_3v0_85c against 210 uV at ff_3v6_0c before: gain 4 now takes its second feedback unit through a series switch, whose junctions add to the capacitance at x, so that the ratio from x to the output rose from 5.79 to 5.89 at ff_3v6_0c. The unit capacitor was chosen against a 210 uV design bound, which the figure now passes by 6 uV; the limit is 250 uV.

`signoff run signoff/keacolumnamp.toml --release` ended with exit 0 and the line

```
SIGNOFF OPEN keacolumnamp (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

Its one open item is device_voltage, printed with its figure and its three out-of-reach records; the planted faults were caught (3 of 3).

The drawn core alone (`signoff run signoff/ota.toml` in the same CI run) passes the kit's DRC, LVS against spice/ota.sp and extraction, and its open-loop DC gain (row dc_gain, 66 dB minimum, the worst of the three RL states, always the gain-1 one) is 71.7 dB at its worst corner, ss_3v0_85c, and 73.1 dB at tt_3v3_27c, with the outputs at mid-supply; the gain-4 and gain-8 states give 79.1 and 81.6 dB at ss_3v0_85c. It ends in SIGNOFF PASS.

The project adds rows of its own, all from the same run. The gain-8 rows hold the specification's limits of each range; they run on the decks of the other ranges with the range code and the gain-8 full scale (125 mV at the pins) as parameters.

| row | limit | tt_3v3_27c | worst | where |
|---|---|---|---|---|
| settle_g8, settling to 1 mV, gain 8, 1 V output from a 125 mV single-sided step (model 87.3 and 113.8 ns) | 250 ns | 87.7 ns | 114.2 ns | ss_3v0_85c |
| settle_g8_stretch (printed only) | 150 ns | 87.7 ns | 114.2 ns | ss_3v0_85c |
| stage_settle_g1, _g4, _g8: settling with a column follower ten times stronger | 100 ns | 42.5, 36.7, 45.0 ns | 44.1, 41.6, 47.3 ns | ss_3v0_85c, ss_3v0_85c, ss_3v0_0c |
| pm_g8, differential loop, gain 8, ADC capacitor behind its closed switch | 55 deg min | 84.4 deg | 81.7 deg | ff_3v6_0c |
| gain_error_g8, a +125 mV and a -125 mV frame | 1 % | 0.294 % | 0.313 % | ss_3v0_85c |
| offset_g8, input-referred sigma, 30 samples | 3 mV | 0.92 mV | (typical only) | |
| noise_g8, input-referred, estimate from .noise | 250 uV | 202 uV | 206 uV | ff_3v6_0c |
| model_g8: model against transistors, settling time | 10 % | 0.38 % | 0.46 % | ff_3v6_0c |
| model_stage_g1, _g4, _g8: model against transistors with the stronger column | 10 % | 0.62, 0.003, 1.00 % | 2.08, 0.41, 1.11 % | ss_3v0_0c, ss_3v0_0c, ff_3v6_0c |
| op_check_g1, _g4, _g8, _reset, _cm, _noise, _noise_g8: static operating points against the switched steady state | 10 mV | 2.8 mV | 5.3 mV | ff_3v6_0c |
| op_check_cm_hot: the same at ff_3v6_0c taken to 3.0 V and 85 C (the crossing ff_3v0_85c) | 10 mV | | 3.0 mV | |
| pm_reset_wcs: pm_reset at ff_3v6_0c with the kit's wcs passives (the crossing ff_3v6_0c_wcs) | 45 deg min | | 62.3 deg | |
| startup_slow: frames after a 10 us ramp | 25 | 7 | 8 | ss_3v0_0c |
| function_adc_open: frame error with the ADC switch open in every reset phase | 2 % | 0.296 % | 0.304 % | ss_3v0_85c |
| recovery_g4: a +250 mV gain-4 frame after a frame four times full scale (1 V falling at one pin), against the same frame after a zero frame | 2 mV | 0.040 mV | 0.47 mV | ss_3v0_85c |
| recovery_g8: the same at gain 8, +125 mV after 500 mV at one pin | 2 mV | 0.057 mV | 0.69 mV | ss_3v0_85c |
| memory_g1: a zero gain-1 frame after a 1 V full-scale frame, against a zero frame after a zero frame | 1 mV | 0.009 mV | 0.10 mV | ss_3v0_85c |
| memory_g4, memory_g8: a zero frame after a 250 mV (gain 4) or 125 mV (gain 8) full-scale frame | 1 mV | 0.015, 0.020 mV | 0.18, 0.23 mV | ss_3v0_85c |
| device_voltage: largest voltage across an analog device after the power-up frame, ADC switch closed and open in reset | 3.3 V | 3.34 V | 3.66 V, missed, out of reach after three attempts (pending) | ff_3v6_0c |

The specification's column follower takes about 100 ns of each settling time, so settle_g1 and settle_g4 mostly measure the column; the stage_settle rows run the same benches with the follower and its current ten times larger, at the same pin level. device_voltage is missed because every analog switch gate swings rail to rail from the sg13_hv logic and overshoots the supply on the clock edges; the frame bench prints the drain-source and gate figures apart, and doc/design_notes.rst gives the kit's voltage figures, the analysis and three attempts on a scratch branch (a start-up pull-up and vcm divider that share the supply, then the switch drivers on rails clamped by diode stacks), none of which met the row over the supply range; the attempts are the row's out-of-reach records in signoff/records/, which its pending reason names. The output equalizer's two devices reach 3.63 V gate to bulk, so they add to the devices over the bar but not to the figure.

The output equalizer, a transmission gate across the outputs, conducts for a pulse at the start of every reset phase that the clock generator ends through an rhigh and cap_cmim delay (50 kOhm, 200 fF): 6.0 ns at ff_3v6_0c, 8.3 ns at tt_3v3_27c, 10.4 ns at ss_3v0_85c and 11.9 ns at ss_3v0_0c in the model bench's pulse deck of this run, ending about 85 ns before the reset switch starts to open. Before it, recovery_g4, memory_g1 and memory_g4 read 75.6, 1.65 and 2.69 mV at ss_3v0_85c (tree 50d5318); with it and the 126.5 fF unit, 3.05, 0.89 and 1.11 mV, bound by the column's own settling, and the three attempts on the equalizer stay in signoff/records/ as the history of the rows. The model bench prints the model's recovery_g4 beside the transistors' (a figure, not a row): 0.041 against 0.040 mV at tt_3v3_27c and 0.48 against 0.47 mV at ss_3v0_85c. The datasheet draws the output through the reset phase after the overload (doc/recovery.png). At the six crossings of the specification's ranges every row but device_voltage is met with the three ranges (make crossings, below).

## OTA core

![ota core](doc/ota_layout.png)

The core (68 by 65 um, 4414 um2 by signoff's area figure) holds every device of spice/ota.sp and nothing else. From the bottom: the tail and its cascode, one substrate tie, the common-centroid input pair (ABBAABBA) with the start-up pull-down at its left; in the well, the loads and 3:1 mirrors in one common-centroid row, the output cascodes and the start-up pull-up; above the well the sink cascodes, one substrate tie, the interdigitated sinks and the start-up detector. The load resistors stand in a column at the right with a dummy at each end, each side's three segments folded so that they close in the middle, and the gain-4 and gain-8 bypass pairs stand one above the other in a small well above them. Every finger row ends in a dummy finger tied to its source. signoff/ota.toml signs the core off alone: the kit's DRC deck, LVS against spice/ota.sp, extraction of wire capacitance, its open-loop DC gain in the three RL states (row dc_gain, 66 dB or more, from benches/ota_gain.sp) and the planted fault that leaves out a substrate tie. The picture is doc/ota_layout.png, made by `make picture`.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, followed by its build step; the row or command it names must go from passing to failing there.

| fault | what the patch does | build | caught by |
|---|---|---|---|
| substrate_tie_left_out (signoff/ota.toml) | leaves out the substrate tie between the tail and the input pair | make gds | make rules, LU.b |
| fault_output_mirror | makes the 3:1 output mirrors xm5 and xm6 1:1, in spice/ota.sp and layout/ota_core.py | make gds | stage_settle_g1 |
| fault_circuit | drives the select of the gain-4 RL segment (xrl4select) from g1 alone, so that gain-4 and gain-8 reset run on the gain-4 RL | | pm_reset |
| fault_logic | gives the phase-1 gate of spice/noc.sp vdd in place of off2 | | clocking |

The three faults of the stage were each shown with `signoff sim` on a patched copy of tree 155feac at the four CI corners, with the ota core extracted (for fault_output_mirror, from the patched layout, which passes `signoff run signoff/ota.toml`) and the other blocks as schematics. fault_output_mirror gives stage_settle_g1 136 to 170 ns against 43 to 49 ns clean (100 ns maximum). fault_circuit gives pm_reset 32.1 deg at ff_3v6_0c, 37.7 deg at tt_3v3_27c and 41.9 deg at ss_3v0_0c, and 48.9 deg at ss_3v0_85c, where the row is still met, against 66.0 to 71.7 deg clean (45 deg minimum). fault_logic gives clocking 28 overlaps at every corner against 0 clean. In the clean-clone run of .ci/run on tree b225f1f, with the 75 fF unit, `signoff run signoff/keacolumnamp.toml` planted each of the three in a copy and each failed its row at all four corners (faults: 3 of 3 caught, 158 s): stage_settle_g1 130 to 163 ns, pm_reset 29.7 to 42.8 deg, clocking 28 at every corner. The model bench sees the mirror fault too: on the schematic at tt_3v3_27c its fitted slew currents fell from 75.2 to 27.5 uA rising and 44.3 to 14.9 uA falling on the gain-1 RL, while the refitted model still followed the faulty transistors within 1%, so the model rows do not catch it and stage_settle_g1 does.

With the two range pins, fault_circuit drives xrl4select from g1 alone, so that the gain-4 segment is in place through gain-4 and gain-8 reset. `signoff sim` of stab_reset at ss_3v0_0c on a patched copy of tree 8762f36, with the ota core extracted from the copy's own `make gds`, gave pm_reset 32.8 deg (gain-4 reset with the ADC switch open) against 63.4 deg on the tree itself, and fault_logic gave clocking 44 failures at tt_3v3_27c on the rewritten clocking bench (43 overlaps and a glitch on g8b) against 0; all four patches apply to that tree (`git apply --check`). In the `signoff run --release` after the clean-clone CI run on tree bba1556, each of the three faults of the stage failed its row at all four corners (3 of 3 caught, 499 s): pm_reset 25.8 to 34.2 deg, clocking 43 to 44 failures, stage_settle_g1 129 to 163 ns.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | column lines, through Cs |
| outp, outn | output | to the ADC sampling capacitors, 2 pF each |
| clk | input | high for the 100 ns reset phase, low for the 300 ns amplify phase |
| range0, range1 | input | range code range1 range0: 00 gain 1, 01 gain 4, 10 and 11 gain 8; both bits set up 3.5 ns before and held 0 ns after the rising clk edge, and taken at the start of the next reset phase |
| ibias | input | 10 uA reference current into the pin |

The column must not move until 5 ns after clk falls, since the reset switch opens about 0.5 to 0.9 ns after that edge.

## Tools

The project needs the `signoff` command, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models, OpenVAF (`openvaf`) for the model, and Python 3 with NumPy, pytest, matplotlib and the klayout module. `signoff` is the project's sign-off: its last line says SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS is signed off. Rows that are not met yet stand in signoff/pending with their reasons.

Two commands do all the set-up on a fresh machine:

```
make frame    # the drawn core, then the frame bench at tt_3v3_27c, with its figures
make test     # the script tests, the core and its rules check, signoff run of both configurations, signoff/pending
```

`make frame` judges the rows of the frame bench: function_tt, function and function_adc_open, all met on a working install, and device_voltage from the same runs, which is missed and pending (3.36 V at tt_3v3_27c), so `signoff sim` ends with exit 1 there; a broken install fails the function rows or prints no figure. `make test` is what .ci/run calls; `signoff run` judges every row and fails on any missed row that signoff/pending does not list. One bench at one corner runs with `signoff sim signoff/keacolumnamp.toml BENCH --corner CORNER`.

`make crossings` runs each block's shortest bench once at the six crossings of the specification's ranges that the CI corners leave out (crossings/keacolumnamp.toml), CROSSING_JOBS runs at a time (two unless set), into build/crossings/. It prints every bench's figures and rows for each crossing and a table of the rows, lists the missed rows, and fails only on a crashed run, a figure that is missing, or a line it cannot read. It is not part of `make test`; its results are in doc/design_notes.rst (Crossings). The recorded run is on the extracted ota core, with the other blocks as schematics, on tree 2613ae8 with the three ranges, after the last change to the circuits: the settling and gain benches ran their gain-8 rows there too, and stab_g8 and the frame bench's gain-8 frames ran with them. Every row is met at every crossing but device_voltage, which is missed at the two crossings at 3.6 V (3.64 and 3.66 V), as at ff_3v6_0c in CI, and the stretch rows are met at all six. pm_reset is lowest at ss_3v6_0c, 62.0 deg, and stage_settle_g8 is longest at ss_3v0_85c_bcs, 58.3 ns; pm_reset_wcs keeps the crossing ff_3v6_0c_wcs in CI with the kit's wcs resistor and capacitor values at ff_3v6_0c, and op_check_cm_hot keeps ff_3v0_85c, where the static operating points once failed.

`make capacitance` sweeps the unit capacitor Cu outside CI, for the record in doc/design_notes.rst (Input capacitance). Each side in um of CAPACITANCE_SIDES runs in a copy of the tree under build/capacitance/SIDE, with every unit of spice/capbank.sp scaled, and `signoff sim` runs there every row that the unit moves at its own corners (settling with both columns, recovery and memory, noise, the four loop benches, gain and the 30 offset samples), JOBS runs at a time. measure.capacitance then prints, for each unit, the worst corner of each row, the largest ratio at x and Cx, and the one-sided coupling from x to its own feedback output that would move a gain-8 gain by 1% after twice the gain-4 error, beside an estimate of that coupling in a drawn array: the off switches at x from the kit's models (benches/switch_coupling.sp, in capacitance/keacolumnamp.toml) and LINK_FF for the link to the core. It names the smallest unit whose noise_g4 stays within 210 uV and whose allowance is twice the estimate at every corner. A missed row is printed and the sweep goes on; a crashed run, a missing figure or a line it cannot read fails. The six units of the record took about 40 minutes each at two runs at a time on 8 cores.

`make gds` writes build/gds/ota.gds from layout/ota_core.py; `--rl-low-um`, `--rl-high-um` and `--rl-g8-um` set the three RL segments, whose defaults match spice/ota.sp. `make rules` runs layout/rules.py on that GDS (top cell ota), the project's own check of two of the kit's rules beside the kit's deck, and is part of `make test`. `make picture` redraws doc/ota_layout.png from the same GDS through doc/figures.py, which calls layout/picture.py and adds a caption line; the picture is generated and committed.

| rule | what is measured |
|---|---|
| lu_b (LU.b) | the distance from every point of the N+ active area in PWell to the nearest pSD-PWell tie, at most 20 um; N+, PWell and the ties are derived as in the kit's deck, and the distance is Euclidean |
| m1_e, m2_e to m5_e (M1.e, Mn.e) | the space from a line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) to another shape facing it over more than 1 um, at least 0.22 um or 0.24 um |
| m1_f, m2_f to m5_f (M1.f, Mn.f) | the same beside a line wider than 10 um over more than 10 um, at least 0.6 um |
| tm2_br (TM2.bR) | the same on TopMetal2 beside a line wider than 5 um over more than 50 um, at least 5 um; lines inside IND are not wide lines |

`make figures` runs the benches behind the datasheet's curves with `signoff sim`, one run folder a bench and corner under build/figures/, two runs at a time: settle_g1, settle_g4 and the gain-8 runs of settle_g4 (settle_g8, with range1=1 and full_scale=0.149) at tt_3v3_27c and ss_3v0_85c (each with the specification's column and with column_scale=10), stab_g1, stab_g4, stab_g8, stab_reset and stab_cm, the 30 samples of offset_g1 and offset_g4, and noise_g4, all at tt_3v3_27c, and recovery_g4 at tt_3v3_27c and ss_3v0_85c. doc/figures.py then reads the data files that these benches keep, checks each figure it reads off them against the one the run printed, and writes the PNGs in doc/: settling_g1, settling_g4, settling_g8, loop_gain_g1, loop_gain_g4, loop_gain_g8, loop_gain_reset, loop_gain_common_mode, offset, noise_g4, recovery and ota_layout. Each names its run folders and tree in a caption line. The PNGs are generated and committed; the target is not part of `make test`.

`make linearity` records the transfer of the three ranges at tt_3v3_27c, too long a run for CI. It runs the bench linearity of linearity/keacolumnamp.toml, which adds it to the stage's configuration: the bench fits the Verilog-A model model/keacolumnamp.va as the model bench does, on the extracted ota core, then runs 64 frames in each range through the model, each a single-sided falling column step from zero to the full-scale 1.0 V output difference, in an order that jumps across the range, and the same sequence at 9 levels through the model and through the transistors as the check. The input is the change of the pin difference from the end of reset to the end of amplify, the output the difference at the end of amplify. It writes build/linearity/linearity.csv and linearity.txt: for each range and source the gain and the largest deviation from the best straight line, in mV at the output and in % of full scale. It takes about 12 minutes on one core (432483 time points) and is not part of `make test`.

An N+ area fails LU.b as soon as any part of it is out of reach; the kit's deck flags only an area wholly out of reach. The run of a spacing rule counts only where the line is wider than the rule's width and the two shapes face each other. As in the kit's rules, which give 'space or notch' for the plain space rules and 'space of lines' for these, a notch inside one shape is left out; separate shapes count whatever their nets. The script prints one line a rule with the worst figure (the largest tie distance, or the smallest space beside a wide line found within twice the rule; `none` if there is none) and the number of violations, lists each violation with its place in um, and exits 1 on any violation and 2 on a file it cannot read, a missing top cell, or a layout with no N+ area or no metal.

## Layout of the tree

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block: keacolumnamp (top), ota, cmfb, bias, vcm, capbank, tgate, noc, rangelatch, groupdrive, inv, nand2, nor2 |
| model/ | keacolumnamp.va, the Verilog-A model of the stage |
| benches/ | one ngspice deck a row, and the model bench's decks of the OTA, the stage network and the equalizing pulse (model_*.sp); fixture.inc holds the column source followers, column current, line capacitors, reference mirror and ADC capacitors, with column_scale for the stronger column; preset.inc the power-up; static.inc the DC paths of a static phase; probe.inc the loop-break probe; switch_coupling.sp the off switches at x, for make capacitance |
| measure/ | measurement scripts run by signoff after a deck (settling, stability, noise, startup, frame, recovery, clocking, stress), the runner of the ac and noise benches (loopbench), the model bench and its fits (model, modelfit), the linearity record (linearity), the table of the crossings (crossings), the table of the unit capacitor sweep (capacitance), and the cost of a run in ngspice's time points (cost) |
| layout/ | ota_core.py, which draws the ota core; rules.py, the project's own check of the kit's LU.b and wide-line spacing rules on a GDS; picture.py, which draws a GDS as a PNG |
| tests/ | tests of the measurement scripts and of layout/rules.py; tests/cases/ holds their inputs; tests/faults/ the planted faults |
| signoff/ | the configurations of the stage (keacolumnamp.toml) and of the drawn core alone (ota.toml), the copy of the locked limits, the pending list, and in records/ the out-of-reach records of device_voltage and of recovery_g4 and memory_g4 |
| linearity/ | the configuration of make linearity, which includes signoff/keacolumnamp.toml and adds the linearity bench |
| crossings/ | the configuration of the crossings, which includes signoff/keacolumnamp.toml and adds their corners |
| capacitance/ | the configuration of make capacitance, which includes signoff/keacolumnamp.toml and adds the switch_coupling bench |
| doc/ | the datasheet, design notes, the design review, the picture of the drawn core and the datasheet's curves; figures.py, which draws them from the runs of make figures |

## Benches

Every bench drives the whole top cell as a column would: per side an sg13_hv source follower (W/L 2/0.5 um) with a 20 uA column current and a 1 pF cap_cmim column line (with column_scale=10, as the stage_settle rows run settle_g1 and settle_g4, the follower and sink have ten fingers of the same size and the current is 200 uA), gate steps 5 ns after clk falls with 2 ns edges, clock and both range pins through 1 kOhm with 1 ns edges, a 10 uA reference through a PMOS mirror and a 2 pF cap_cmim on each output, tied directly to it in every bench but the loop benches (stab.sp) and the frame bench, which put it behind the ADC's sampling switch (NMOS 4/0.45 um, PMOS 8/0.4 um). Inputs are measured at the pins. ngspice's operating point fails on this circuit, so every transient starts discharged: the supply rises in 20 ns and bench switches hold the range latch, the outputs and cmc until 80 ns and vcm until 480 ns. The ac and noise benches run as commands through measure/loopbench.py, which first runs the same deck as a transient with the clock running and then starts the static phase from its node voltages, the middle nodes of stacked logic gates excepted; a static deck that finds no operating point that way, or settles with the range latch output or a clock phase on the other side of mid-supply from the switched run, runs once more with the clock generator on its own nodeset (`--hold` names the generator's nodes) and then with the range latch's nodes free as well, and its analog operating point is still compared with the switched run; benches/static.inc gives the nodes that float in a static phase 100 MOhm paths to their switched levels and holds the range latch at its state through 100 Ohm; the ADC capacitors behind an open sampling switch are left on leakage, since no loop sees their level (design notes, Common-mode loop with the ADC switch open). The loop probe sits at the OTA outputs.

The cost of a run is counted in ngspice's transient time points and iterations, which `rusage all` prints at the end of every deck and before each reset and which do not depend on the machine, with ngspice's own analysis seconds beside them (one thread a run, 8 cores shared). `make signoff` prints them bench by bench after the whole run (measure.cost, which reads every ngspice log of the run folders, the planted faults' included). Before is the clean-clone .ci/run on tree b225f1f, with gains 1 and 4; after is `signoff run signoff/keacolumnamp.toml --release` right after the clean-clone .ci/run on tree bba1556, which counted the same time points and iterations as that CI run and ran with nothing else on the machine, where the CI run shared it with `make crossings` and `make figures`. Each deck's maximum step comes from the step study in doc/design_notes.rst (Transient step). The whole run takes 1679461 time points against 1151939, 1.46 times, 5.30 against 3.89 million iterations, and 10734 against 4840 analysis seconds: gain 8 adds its runs to the settling, gain, offset, recovery and memory decks, a noise and a loop bench, three states of the common-mode loop and two of the reset loop, two frames to the frame bench and a third range to the model, the clocking bench has 43 frames at a 2 ns step where it had 27 at 5 ns, and every run costs about 1.4 times the seconds a time point, since the top cell has the second range bit, the group drivers and the third RL segment (settle_g1 at tt_3v3_27c alone, 7841 time points in 27.5 s on tree f51686f and 38.1 s on tree 2613ae8). The spec check took 1262 s and the three planted faults 499 s in that run, where they took 582 and 158 s before. signoff shares its cores among the planted faults, and at one run a core the four clocking runs of fault_logic went two at a time while the shorter faults' cores stood idle, so `make signoff` now runs the stage's configuration with half as many runs again as there are cores (SIGNOFF_JOBS, 12 on 8 cores); in the clean-clone .ci/run on tree 2275f90, which ran that way with nothing else on the machine, the spec check took 1375 s and the faults 275 s, and .ci/run ended with exit 0 in 29 min 18 s, with the same time points and iterations and every figure as on tree bba1556. No run was made on 2 cores; from the machine notes, expect two to three times as long there.

| bench | what it runs | simulated time | maximum step | runs | time points, before and after | iterations, before and after | analysis s, before and after |
|---|---|---|---|---|---|---|---|
| settle_g1 | two frames, then a 1 us amplify window with a single-sided full-scale step, with the specification's column and with column_scale=10 | 1.9 us | 0.3 ns | 8 | 62501, 62499 | 150861, 150813 | 189, 325 |
| settle_g4 | the same in gain 4, and in gain 8 with a 125 mV step (16 runs after) | 1.9 us | 0.5 ns | 8, 16 | 43020, 86149 | 110771, 221873 | 139, 463 |
| stab_g1, stab_g4, stab_g8 | a 900 ns switched transient, then the static phase, its op check and two ac sweeps of the Tian probe (stab_g8 new) | 0.9 us | 2 ns, the switched run | 4 each | 7357, 7355; 7339, 7400; 7405 | 24804, 24831; 147570, 25068; 25057 | 34, 63; 187, 56; 52 |
| stab_reset | the same for 6 states (every range, ADC switch on and off; 4 states before); once more at ff_3v6_0c for pm_reset_wcs | 6 x 0.9 us | 2 ns | 5 | 38893, 58573 | 132878, 199650 | 194, 489 |
| stab_cm | the same for 9 states (every range in amplify, and in reset with the ADC switch on and off; 6 states before); once more at ff_3v6_0c for op_check_cm_hot | 9 x 0.9 us | 2 ns | 5 | 56270, 84710 | 190734, 287070 | 280, 695 |
| noise_g4, noise_g8 | amplify and reset, each a switched transient then .noise, and the 1.6 us injection transient for the ratio at x (noise_g8 new) | 2 x 0.9 us, 1.6 us | 2 ns, 1 ns | 4 each | 30553, 30630; 30624 | 97994, 98212; 98069 | 127, 246; 214 |
| startup, startup_slow | 2 us or 10 us supply ramp from a discharged circuit, then 30 or 10 frames | 14 us | 5 ns | 4 each | 89233, 89287; 72128, 72077 | 317026, 317397; 258443, 258330 | 417, 670; 323, 505 |
| gain | two frames, +250 mV and -250 mV at gain 4, and +125 mV and -125 mV at gain 8 (8 runs after) | 1.6 us | 5 ns | 4, 8 | 10839, 21696 | 38078, 76183 | 48, 145 |
| offset_g1, offset_g4 | two frames and one with no step, 30 mismatch samples at tt_3v3_27c; offset_g4 also at gain 8 (60 runs after) | 1.2 us | 5 ns | 30; 30, 60 | 60471, 60725; 60518, 121614 | 211902, 212848; 212772, 427397 | 278, 485; 277, 884 |
| supply | three frames at both gains | 1.6 us | 5 ns | 1 | 2861, 2948 | 10135, 10420 | 13, 25 |
| frame | seven frames in the three ranges with three range changes (four frames in two ranges before), with the ADC switch closed and open in reset, and the device voltages after the power-up frame from the same runs | 3.6 us (2.4 us) | 2 ns | 12 | 59672, 94254 | 199809, 318248 | 259, 706 |
| clocking | 43 frames with both range bits through every change between the three ranges at the setup and hold limits and swept across both clk edges (27 frames and one bit before) | 17.2 us (11 us) | 2 ns (5 ns) | 4 | 78491, 149120 | 278629, 503829 | 337, 1084 |
| recovery_g4, memory_g1, memory_g4 | two frames of pre-roll, the reference frame, then a large frame on each side, each followed by the measured frame; recovery_g4 and memory_g4 also at gain 8 (8 runs after) | 2.8 us | 1 ns | 4; 4; 4, 8 | 27143, 54117; 26967, 26865; 26961, 53733 | 83858, 166810; 83085, 82616; 82727, 164706 | 106, 330; 108, 179; 105, 351 |
| model | the fit runs (network deck, equalizing pulse, ota dc sweep and steps in the RL states, the static loop runs of each range), then the settling decks of each range with both columns and recovery_g4, each with the transistors and with the model (gain 8 new) | 12 x 1.9 us, 2 x 2.8 us and the fit runs | each deck's | 4 | 259721, 345981 | 816382, 929528 | 687, 1234 |
| planted faults | fault_circuit (stab_reset), fault_logic (clocking), fault_output_mirror (settle_g1), each at the four corners | | as their benches | 12 | 131001, 211699 | 426521, 684422 | 542, 1516 |
| ota_gain (signoff/ota.toml) | the core alone with the bias block, a servo on the output common mode, and three ac sweeps (two before) | dc | | 4 | 0, 0 | 12044, 17460 | 7, 18 |

The loop benches pay for the starts of the static phase that find no operating point or settle in another logic state: each such start costs about 50 s of analysis and 40000 iterations and no time point. In the run before, stab_g4 and the model's gain-4 loop run each took one at ss_3v0_85c; in the run after, no static phase needed a second start.
