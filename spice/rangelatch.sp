.subckt rangelatch vdd vss range0 range1 ph1 ph1b ph2 ph2b g1 g1b g8 g8b
* bit4 is set for gains 4 and 8 (range0 or range1), bit8 for gain 8 (range1). Each group switch and rl select
* then follows one latched bit, so no decoding after the slave can glitch when both bits change at once.

* code inputs
* both bits enter through a nor2, bit8 with its second input at vss, so that their setup and hold match
xin4 vdd vss range0 range1 bit4b nor2 ; 1x, one delay inverter
xin8 vdd vss range1 vss bit8b nor2 ; as xin4

* Each bit reaches its master later than ph2 falls after the rising clk edge, so the master
* closes on the code of 1.2 to 2.4 ns before that edge and a change at the edge waits a frame.
xslow4a vdd vss bit4b late4 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel delays the bit past the closing of the master
xslow4b vdd vss late4 late4b inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel, as xslow4a
xslow8a vdd vss bit8b late8 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; as xslow4a
xslow8b vdd vss late8 late8b inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; as xslow4a

* masters, open while ph2 is high
xsetm4 vdd vss late4 ph2 setm4 nand2 ; 1x, one latch gate
xresetm4 vdd vss late4b ph2 resetm4 nand2 ; 1x, one latch gate
xmaster4 vdd vss setm4 master4_b master4 nand2 ; 1x, the other latch gate and a slave input gate
xmaster4b vdd vss resetm4 master4 master4_b nand2 ; as xmaster4
xsetm8 vdd vss late8 ph2 setm8 nand2 ; as xsetm4
xresetm8 vdd vss late8b ph2 resetm8 nand2 ; as xsetm4
xmaster8 vdd vss setm8 master8_b master8 nand2 ; as xmaster4
xmaster8b vdd vss resetm8 master8 master8_b nand2 ; as xmaster4

* slaves, open while ph1 is high
xsets4 vdd vss master4 ph1 sets4 nand2 ; 1x, one latch gate
xresets4 vdd vss master4_b ph1 resets4 nand2 ; 1x, one latch gate
xslave4 vdd vss sets4 slave4_b slave4 nand2 ; 1x, the other latch gate and an output driver
xslave4b vdd vss resets4 slave4 slave4_b nand2 ; as xslave4
xsets8 vdd vss master8 ph1 sets8 nand2 ; as xsets4
xresets8 vdd vss master8_b ph1 resets8 nand2 ; as xsets4
xslave8 vdd vss sets8 slave8_b slave8 nand2 ; as xslave4
xslave8b vdd vss resets8 slave8 slave8_b nand2 ; as xslave4

* output drivers
* each line feeds one or two nor2 inputs of the group drivers and rl selects and 5 fF of wire
xg1 vdd vss slave4 g1 inv wn=1u wp=2.4u ; 2x, within 10% of its rail 0.7 ns after ph1 at ss_3v0_85c, so the group switches finish early
xg1b vdd vss slave4_b g1b inv wn=1u wp=2.4u ; as xg1
xg8 vdd vss slave8_b g8 inv wn=1u wp=2.4u ; as xg1
xg8b vdd vss slave8 g8b inv wn=1u wp=2.4u ; as xg1
.ends rangelatch
