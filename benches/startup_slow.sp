startup_slow: slow supply ramp in 10 us from a discharged circuit with the clock running
.include spice/keacolumnamp.sp
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc
vdd vdd 0 pwl(0 0 10u {vdd})

* clock, range and column gates follow the supply
vclockunit clockunit 0 pulse(1 0 100n 1n 1n 299n 400n)
bclk clksrc 0 v=v(clockunit)*v(vdd)
rclk clksrc clk 1k
brange0 range0src 0 v=v(vdd)
rrange0 range0src range0 1k
brange1 range1src 0 v=0
rrange1 range1src range1 1k
bgatep gatep 0 v=v(vdd)*2.6/{vdd}
bgaten gaten 0 v=v(vdd)*2.6/{vdd}

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 14000n 0 5n uic
let vout = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
wrdata startup.txt vout cm
rusage all
.endc
.end
