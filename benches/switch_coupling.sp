switch_coupling: capacitance from x to its own feedback output through the off switches at x
.include spice/tgate.sp
vsupply vdd 0 {vdd}

* switches off with both ends at mid-supply, as in amplify at gain 8
ven en 0 0
venb enb 0 {vdd}
vx x 0 dc {vdd/2} ac 1
vreset resetside 0 {vdd/2}
vgroup groupside 0 {vdd/2}
xreset x resetside en enb vdd 0 tgate wn=1u wp=2u
xgroup x groupside en enb vdd 0 tgate wn=1u wp=2u

.control
set num_threads=1
ac lin 1 1meg 1meg
let reset_ff = abs(imag(i(vreset)))/(2*pi*1e6)*1e15
let group_ff = abs(imag(i(vgroup)))/(2*pi*1e6)*1e15
let x_total_ff = abs(imag(i(vx)))/(2*pi*1e6)*1e15
print reset_ff group_ff x_total_ff
rusage all
.endc
.end
