.subckt keacolumnamp vdd vss inp inn outp outn clk range0 range1 ibias

* clocks and range
xnoc vdd vss clk ph1 ph1b ph2 ph2b eq eqb noc
xrange vdd vss range0 range1 ph1 ph1b ph2 ph2b g1 g1b g8 g8b rangelatch

* load resistor select
* the upper segments only in amplify; gain-4 and gain-8 reset run on the gain-1 rl, which holds the reset loop's
* margin at the cost of storing the offset at another core gain than amplify reads it
xrl4select vdd vss g1 ph2b rl4 nor2
xrl8select vdd vss g8b ph2b rl8 nor2

* feedback group switches
xdrive1 vdd vss g8b g8 use1 use1b tie1 tie1b groupdrive
xdrive6 vdd vss g1 g1b use6 use6b tie6 tie6b groupdrive

* bias and mid-supply
xbias vdd vss ibias nbias ncasc pcasc bias
xvcm vdd vss vcm vcm

* amplifier
xota vdd vss xp xn outp outn cmc nbias ncasc pcasc rl4 rl8 ota
xcmfb vdd vss outp outn vcm nbias cmc ph1 ph1b ph2 ph2b cmfb

* capacitor arrays, crossed for negative feedback
xcapp inp xp outn use1 use1b tie1 tie1b use6 use6b tie6 tie6b vdd vss capbank
xcapn inn xn outp use1 use1b tie1 tie1b use6 use6b tie6 tie6b vdd vss capbank

* reset switches at the virtual ground
xresetp xp outn ph1 ph1b vdd vss tgate wn=1u wp=2u ; 2 kohm at 3.0 V keeps the reset pole above 200 MHz
xresetn xn outp ph1 ph1b vdd vss tgate wn=1u wp=2u

* output equalizer, early in reset
* after a frame beyond full scale the outputs sit at the rails, and slewing them back on the sinks took most
* of the reset phase while x dragged the column lines; shorting the outputs removes the difference at once
xequalize outp outn eq eqb vdd vss tgate wn=8u wp=16u ; 570 ohm at mid-supply at ss_3v0_85c, under 1 ns with the adc capacitors

* differential load in reset
* an adc opens its sampling switch for conversion during reset, and the unloaded reset loop then crosses
* over near the internal pole; 1 pF across the outputs adds 2 pF a side for the difference only
xresetloadp outp loadp ph1 ph1b vdd vss tgate wn=4u wp=8u ; 400 ohm, well below the 1.5 kohm of the load at crossover
xresetloadn outn loadn ph1 ph1b vdd vss tgate wn=4u wp=8u
xresetload1 loadp loadn cap_cmim w=9.13u l=9.13u ; 8 units, 1 pF
xresetload2 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload3 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload4 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload5 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload6 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload7 loadp loadn cap_cmim w=9.13u l=9.13u
xresetload8 loadp loadn cap_cmim w=9.13u l=9.13u

* estimated wire loads
xwph1 ph1 vss cparasitic c=20f ; clock lines along the column, 100 um
xwph1b ph1b vss cparasitic c=20f
xwph2 ph2 vss cparasitic c=20f
xwph2b ph2b vss cparasitic c=20f
xweq eq vss cparasitic c=10f ; noc to the equalizer beside the outputs
xweqb eqb vss cparasitic c=10f
xwg1 g1 vss cparasitic c=5f ; range latch to the group drivers beside it
xwg1b g1b vss cparasitic c=5f
xwg8 g8 vss cparasitic c=5f
xwg8b g8b vss cparasitic c=5f
xwuse1 use1 vss cparasitic c=15f ; group drivers to both arrays
xwuse1b use1b vss cparasitic c=15f
xwtie1 tie1 vss cparasitic c=15f
xwtie1b tie1b vss cparasitic c=15f
xwuse6 use6 vss cparasitic c=15f
xwuse6b use6b vss cparasitic c=15f
xwtie6 tie6 vss cparasitic c=15f
xwtie6b tie6b vss cparasitic c=15f
xwrl4 rl4 vss cparasitic c=10f ; to the rl switches at the core's edge
xwrl8 rl8 vss cparasitic c=10f
xwop outp vss cparasitic c=20f ; ota outputs to the capacitor arrays
xwon outn vss cparasitic c=20f
xwc cmc vss cparasitic c=10f ; cmfb to the sink gates

* coupling of each x to the outputs on its way to the core and the reset switches
* at gain 8 a femtofarad from x to its own feedback output moves the gain by 1.3%, so this estimate is kept
* apart from the loads to vss: 5 um of metal2 beside that output at 1 um where x enters the core, 41 af/um,
* and the far output beyond the other x line, which screens most of it
xwxpon xp outn cparasitic c=0.2f
xwxnop xn outp cparasitic c=0.2f
xwxpop xp outp cparasitic c=0.05f
xwxnon xn outn cparasitic c=0.05f

.ends keacolumnamp
