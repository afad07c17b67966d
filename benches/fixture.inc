* column_scale, a whole number, multiplies the column current and the follower and sink widths in
* fingers, so the follower's vgs and the pin level stay put
.param column_scale=1

.subckt column gate pin sinkbias vdd vss
xfollower vdd gate pin vss sg13_hv_nmos w={2u*column_scale} l=0.5u ng={column_scale}
xsink pin sinkbias vss vss sg13_hv_nmos w={4u*column_scale} l=1u ng={column_scale}
xline pin vss cap_cmim w=25.8u l=25.8u
.ends column

.subckt fixture vdd vss gatep gaten inp inn ibias
xcolp gatep inp sinkbias vdd vss column
xcoln gaten inn sinkbias vdd vss column

* column current, 20 uA a column
isink vdd sinkbias {20u*column_scale}
xsinkdiode sinkbias sinkbias vss vss sg13_hv_nmos w={4u*column_scale} l=1u ng={column_scale}

* bias reference through a pmos mirror
iref refgate vss 10u
xrefdiode refgate refgate vdd vdd sg13_hv_pmos w=8u l=1u
xrefout ibias refgate vdd vdd sg13_hv_pmos w=8u l=1u
.ends fixture

* adc sampling capacitor, 2 pF
.subckt adc out vss
xsample out vss cap_cmim w=36.5u l=36.5u
.ends adc

* adc sampling capacitor behind its sampling switch
.subckt adc_switched out on onb vdd vss
xswitchn out on sample vss sg13_hv_nmos w=4u l=0.45u
xswitchp out onb sample vdd sg13_hv_pmos w=8u l=0.4u
xsample sample vss cap_cmim w=36.5u l=36.5u
.ends adc_switched
