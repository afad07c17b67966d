* two mos devices and a resistor, each terminal on a net of its own
.subckt top vdd vss
xa da ga sa ba sg13_hv_nmos w=1u l=0.45u
xb db gb sb bb sg13_hv_pmos w=1u l=0.4u
xr ra rb vss rppd w=1u l=10u
.ends top
