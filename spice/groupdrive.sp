.subckt groupdrive vdd vss select selectb use useb tie tieb
* break before make: a switch of the group turns on only after both gates of the other have turned it off
xuse vdd vss selectb tieoff use nor2
xtie vdd vss select useoff tie nor2
xuseb vdd vss use useb inv wn=1u wp=2.4u ; 2x inverter, four switch gates and the wire
xtieb vdd vss tie tieb inv wn=1u wp=2.4u ; 2x inverter, as xuseb
xusesense vdd vss useb useoff inv
xtiesense vdd vss tieb tieoff inv
.ends groupdrive
