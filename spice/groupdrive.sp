.subckt groupdrive vdd vss select selectb use useb tie tieb
* break before make: a switch of the group turns on only after both gates of the other have turned it off
xuse vdd vss selectb tieon use nor2 ; 1x, two switch nmos gates, xuseb and 15 fF of wire
xtie vdd vss select useon tie nor2 ; as xuse
xuseb vdd vss use useb inv wn=1u wp=2.4u ; 2x, two switch pmos gates of twice the nmos width, the sense and 15 fF
xtieb vdd vss tie tieb inv wn=1u wp=2.4u ; as xuseb

* Each sense follows the pmos gate, the later of its pair to turn off. With a 1x inverter the other switch's
* nmos gate passed 10% of vdd 0.02 ns after this pmos gate passed 90%; the long nmos makes it 0.5 ns at ff_3v6_0c.
xusesense vdd vss useb useon inv nlen=5u plen=2.5u ; long channel, see above
xtiesense vdd vss tieb tieon inv nlen=5u plen=2.5u ; as xusesense
.ends groupdrive
