model_ota_dc: dc transfer of the ota alone in its three rl states, from a sweep of the input difference
* the circuit of ota_gain.sp, with the inputs driven at mid-supply and the output common mode held by the servo
.param rl_state=0
xdut vdd 0 inp inn outp outn cmc nbias ncasc pcasc rl4 rl8 ota
xbias vdd 0 ibias nbias ncasc pcasc bias
iref vdd ibias 10u
vdd vdd 0 {vdd}
vrl4 rl4 0 {min(rl_state, 1)*vdd}
vrl8 rl8 0 {max(rl_state-1, 0)*vdd}

* inputs at mid-supply plus and minus half the difference
vdiff diff 0 0
vcommon common 0 {vdd/2}
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

bservo cmc 0 v=v(nbias) + 2*((v(outp)+v(outn))/2 - v(vdd)/2)

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.kick)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -2m 2m 2u
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
let cmc = v(cmc)
wrdata transfer_low.txt output common cmc
alterparam rl_state=1
rusage all
reset
dc vdiff -2m 2m 2u
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
let cmc = v(cmc)
wrdata transfer_high.txt output common cmc
alterparam rl_state=2
rusage all
reset
dc vdiff -2m 2m 2u
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
let cmc = v(cmc)
wrdata transfer_top.txt output common cmc
rusage all
.endc
.end
