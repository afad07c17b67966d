.subckt keacolumnamp vdd vss inp inn outp outn clk range ibias

* clocks and range
xnoc vdd vss clk ph1 ph1b ph2 ph2b eq eqb noc
xrange vdd vss range ph1 ph1b ph2 ph2b g4 g4b rangelatch

* load resistor select
* the full rl only in gain-4 amplify; gain-4 reset runs on the gain-1 rl, which holds the reset loop's margin
* at the cost of storing the offset at another core gain than amplify reads it
xrlselect vdd vss g4b ph2b rlhigh nor2

* bias and mid-supply
xbias vdd vss ibias nbias ncasc pcasc bias
xvcm vdd vss vcm vcm

* amplifier
xota vdd vss xp xn outp outn cmc nbias ncasc pcasc rlhigh ota
xcmfb vdd vss outp outn vcm nbias cmc ph1 ph1b ph2 ph2b cmfb

* capacitor arrays, crossed for negative feedback
xcapp inp xp outn g4 g4b vdd vss capbank
xcapn inn xn outp g4 g4b vdd vss capbank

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
xwg4 g4 vss cparasitic c=15f
xwg4b g4b vss cparasitic c=15f
xwrl rlhigh vss cparasitic c=10f ; to the rl switches at the core's edge
xwop outp vss cparasitic c=20f ; ota outputs to the capacitor arrays
xwon outn vss cparasitic c=20f
xwc cmc vss cparasitic c=10f ; cmfb to the sink gates

.ends keacolumnamp
