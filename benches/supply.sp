supply: average supply current over three whole frames
.param range0=1 range1=0
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vddbench 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc
vbench vddbench 0 {vdd}

vclk clkpattern 0 pulse({vdd} 0 100n 1n 1n 299n 400n)
rclk clksrc clk 1k
vrange0 range0pattern 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k

* a gain-4 and a gain-1 frame with full-scale steps
vgatep gatep 0 2.6
vgaten gaten 0 pwl(0 2.6 505n 2.6 507n 2.302 805n 2.302 807n 2.6 1305n 2.6 1307n 1.41 1605n 1.41 1607n 2.6)

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 0.2n 1600n 0 5n uic
let idd = -i(vdd)
meas tran idd_avg avg idd from=400n to=1600n
let idd_ua = (idd_avg + 10u)*1e6
print idd_ua
rusage all
.endc
.end
