offset_g4: output with no input step after two frames, referred to the input; gain 8 with range1=1
.param range0=1 range1=0
.param nominal_gain={range1 ? 8 : range0 ? 4 : 1}
.csparam nominal_gain={nominal_gain}
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc

vclk clkpattern 0 pulse({vdd} 0 100n 1n 1n 299n 400n)
rclk clksrc clk 1k
vrange0 range0pattern 0 {range0*vdd}
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k
vgatep gatep 0 2.6
vgaten gaten 0 2.6

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 0.2n 1200n 0 5n uic
let vout = v(outp)-v(outn)
meas tran vout_end find vout at=1199n
let input_mv = vout_end/nominal_gain*1000
print input_mv
rusage all
.endc
.end
