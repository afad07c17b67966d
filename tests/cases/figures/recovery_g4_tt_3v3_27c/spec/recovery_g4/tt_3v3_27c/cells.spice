* ota, extracted by Magic
.subckt ota vdd vss
.ends
