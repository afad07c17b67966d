ota_gain: open-loop dc gain of the ota alone in its three rl states
.param rl_state=0
.include spice/bias.sp
xdut vdd 0 inp inn outp outn cmc nbias ncasc pcasc rl4 rl8 ota
xbias vdd 0 ibias nbias ncasc pcasc bias
iref vdd ibias 10u
vdd vdd 0 {vdd}
vrl4 rl4 0 {min(rl_state, 1)*vdd}
vrl8 rl8 0 {max(rl_state-1, 0)*vdd}

* dc feedback through 1 gohm, crossed as in the stage, open above a fraction of a hertz
rfeedbackp inp outn 1g
rfeedbackn inn outp 1g
cinputp inp inputp 1
cinputn inn inputn 1
vinputp inputp 0 dc 0 ac 0.5
vinputn inputn 0 dc 0 ac -0.5

* output common mode held at mid-supply by a servo on the sink gates, in place of the switched cmfb
bservo cmc 0 v=v(nbias) + 2*((v(outp)+v(outn))/2 - v(vdd)/2)
cload_p outp 0 2p
cload_n outn 0 2p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.kick)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
print out_cm
ac dec 10 1 1g
let gain = db(v(outp)-v(outn))
meas ac gain_low_db find gain at=10
alterparam rl_state=1
rusage all
reset
op
ac dec 10 1 1g
let gain = db(v(outp)-v(outn))
meas ac gain_mid_db find gain at=10
alterparam rl_state=2
rusage all
reset
op
ac dec 10 1 1g
let gain = db(v(outp)-v(outn))
meas ac gain_high_db find gain at=10
let dc_gain_db = min(min(ac1.gain_low_db, ac2.gain_mid_db), gain_high_db)
print dc_gain_db
rusage all
.endc
.end
