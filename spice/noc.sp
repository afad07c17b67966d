.subckt noc vdd vss clk ph1 ph1b ph2 ph2b eq eqb
* clock input
xclkb vdd vss clk clkb inv
xclkd vdd vss clkb clkd inv

* phase 1 gate and drivers
xgate1 vdd vss clkd off2 n1 nand2
xph1 vdd vss n1 ph1 inv wn=1.5u wp=3.6u ; 3x inverter, 0.5 ns edges into 100 fF
xpre1 vdd vss n1 n1b inv
xph1b vdd vss n1b ph1b inv wn=1.5u wp=3.6u ; 3x inverter, 0.5 ns edges into 100 fF

* phase 2 gate and drivers
xgate2 vdd vss clkb off1 n2 nand2
xph2 vdd vss n2 ph2 inv wn=1.5u wp=3.6u ; 3x inverter, 0.5 ns edges into 100 fF
xpre2 vdd vss n2 n2b inv
xph2b vdd vss n2b ph2b inv wn=1.5u wp=3.6u ; 3x inverter, 0.5 ns edges into 100 fF

* phase 1 off, from both driven lines
xsense1 vdd vss ph1b ph1bi inv
xidle1 vdd vss ph1 ph1bi idle1 nor2
xslow1a vdd vss idle1 wait1 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel keeps the gap over 1 ns at ff
xslow1b vdd vss wait1 off1 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel keeps the gap over 1 ns at ff

* phase 2 off, from both driven lines
xsense2 vdd vss ph2b ph2bi inv
xidle2 vdd vss ph2 ph2bi idle2 nor2
xslow2a vdd vss idle2 wait2 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel keeps the gap over 1 ns at ff
xslow2b vdd vss wait2 off2 inv wn=0.5u wp=1.2u nlen=2.5u plen=2.5u ; long channel keeps the gap over 1 ns at ff

* equalizing pulse at the start of phase 1, ended by phase 1 delayed through an rc
xeqr n1b eqslow vss rhigh w=0.5u l=17u ; 50 kOhm and 200 fF end the pulse after 6 ns at ff_3v6_0c and 12 ns at ss_3v0_0c
xeqc eqslow vss cap_cmim w=11.5u l=11.5u ; 200 fF
xeqsense vdd vss eqslow eqlate inv
xeqdelay vdd vss eqlate eqdone inv
xeqgate vdd vss ph1b eqdone eqpulse nor2
xeqb vdd vss eqpulse eqb inv
xeq vdd vss eqb eq inv

* The loop through both gates defeats gmin and source stepping at ff_3v6_0c, so the
* operating point starts from both phases held off; either clk level then converges.
.nodeset v(off1)=0 v(off2)=0
.ends noc
