.subckt capbank in x out use1 use1b tie1 tie1b use6 use6b tie6 tie6b vdd vss

* sampling capacitor, 8 units
xcs1 in x cap_cmim w=7.03u l=7.03u ; unit cu, 75 fF, the smallest that keeps noise_g4 within 210 uV
xcs2 in x cap_cmim w=7.03u l=7.03u
xcs3 in x cap_cmim w=7.03u l=7.03u
xcs4 in x cap_cmim w=7.03u l=7.03u
xcs5 in x cap_cmim w=7.03u l=7.03u
xcs6 in x cap_cmim w=7.03u l=7.03u
xcs7 in x cap_cmim w=7.03u l=7.03u
xcs8 in x cap_cmim w=7.03u l=7.03u

* fixed feedback unit, every range
xcf1 out x cap_cmim w=7.03u l=7.03u

* group of one unit, in use in gains 1 and 4
xcm1 out z cap_cmim w=7.03u l=7.03u
xsz_x z x use1 use1b vdd vss tgate wn=1u wp=2u ; in series with 75 fF, pole far above crossover
xsz_out z out tie1 tie1b vdd vss tgate wn=0.5u wp=1u ; ties the idle unit to its output

* group of six units, in use in gain 1 only
xcg1 out y cap_cmim w=7.03u l=7.03u
xcg2 out y cap_cmim w=7.03u l=7.03u
xcg3 out y cap_cmim w=7.03u l=7.03u
xcg4 out y cap_cmim w=7.03u l=7.03u
xcg5 out y cap_cmim w=7.03u l=7.03u
xcg6 out y cap_cmim w=7.03u l=7.03u
xsg_x y x use6 use6b vdd vss tgate wn=1u wp=2u ; in series with 450 fF, pole far above crossover
xsg_out y out tie6 tie6b vdd vss tgate wn=0.5u wp=1u ; ties the idle group to its output

* estimated wire loads
xwx x vss cparasitic c=15f ; virtual ground routing across the array
xwy y vss cparasitic c=10f
xwz z vss cparasitic c=5f

.ends capbank
