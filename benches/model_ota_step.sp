model_ota_step: the ota alone with its outputs held at mid-supply, in its three rl states
* a dc sweep and a large step of the input difference give the output currents of each side, an ac run the
* input and output capacitances; cmc sits at the level that the servo of model_ota_dc.sp gives with the
* outputs at mid-supply, as the cmfb sets the sinks to the mirrors' standing current, and an ac run on cmc
* gives the sinks' transconductance and gate capacitance
.param rl_state=0 input_ac=1 output_ac=0 cmc_ac=0 cmc_low=0.8 cmc_high=0.8 cmc_top=0.8
xdut vdd 0 inp inn outp outn cmc nbias ncasc pcasc rl4 rl8 ota
xbias vdd 0 ibias nbias ncasc pcasc bias
iref vdd ibias 10u
vdd vdd 0 {vdd}
vrl4 rl4 0 {min(rl_state, 1)*vdd}
vrl8 rl8 0 {max(rl_state-1, 0)*vdd}
vcmclevel cmcdrive 0 {rl_state == 2 ? cmc_top : (rl_state == 1 ? cmc_high : cmc_low)}
vcmc cmcdrive cmc dc 0 ac {cmc_ac}

* inputs at mid-supply plus and minus half the difference, each through a current sense
vdiff diff 0 dc 0 ac {input_ac} pwl(0 0 20n 0 21n 0.5 120n 0.5 121n 0 220n 0 221n -0.5 320n -0.5 321n 0)
vcommon common 0 {vdd/2}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
vsensep drivep inp 0
vsensen driven inn 0

* outputs held; the current into each source is the current that the ota drives out of that output
voutp outp 0 dc {vdd/2} ac {output_ac*0.5}
voutn outn 0 dc {vdd/2} ac {-output_ac*0.5}

.nodeset v(xdut.kick)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -0.6 0.6 2m
let out_p = i(voutp)
let out_n = i(voutn)
wrdata static_low.txt out_p out_n
ac dec 20 100k 1g
let in_p = i(vsensep)
let out_p = i(voutp)
wrdata input_low.txt in_p out_p
tran 0.1n 400n 0 1n
let out_p = i(voutp)
let out_n = i(voutn)
wrdata step_low.txt out_p out_n
alterparam input_ac=0
alterparam output_ac=1
rusage all
reset
ac dec 20 100k 1g
let load_p = -i(voutp)
wrdata output_low.txt load_p
alterparam output_ac=0
alterparam cmc_ac=1
rusage all
reset
ac dec 20 100k 1g
let cmc_in = i(vcmc)
let out_p = i(voutp)
wrdata cmc.txt cmc_in out_p
alterparam cmc_ac=0
alterparam rl_state=1
alterparam input_ac=1
alterparam output_ac=0
rusage all
reset
dc vdiff -0.6 0.6 2m
let out_p = i(voutp)
let out_n = i(voutn)
wrdata static_high.txt out_p out_n
ac dec 20 100k 1g
let in_p = i(vsensep)
let out_p = i(voutp)
wrdata input_high.txt in_p out_p
tran 0.1n 400n 0 1n
let out_p = i(voutp)
let out_n = i(voutn)
wrdata step_high.txt out_p out_n
alterparam input_ac=0
alterparam output_ac=1
rusage all
reset
ac dec 20 100k 1g
let load_p = -i(voutp)
wrdata output_high.txt load_p
alterparam rl_state=2
alterparam input_ac=1
alterparam output_ac=0
rusage all
reset
dc vdiff -0.6 0.6 2m
let out_p = i(voutp)
let out_n = i(voutn)
wrdata static_top.txt out_p out_n
ac dec 20 100k 1g
let in_p = i(vsensep)
let out_p = i(voutp)
wrdata input_top.txt in_p out_p
tran 0.1n 400n 0 1n
let out_p = i(voutp)
let out_n = i(voutn)
wrdata step_top.txt out_p out_n
alterparam input_ac=0
alterparam output_ac=1
rusage all
reset
ac dec 20 100k 1g
let load_p = -i(voutp)
wrdata output_top.txt load_p
rusage all
.endc
.end
