settle_g1: gain 1, 1 V output from inn falling 1 V at the pin
.param range0=0 range1=0
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc

* two frames of pre-roll, then a 1 us amplify window
vclk clkpattern 0 pwl(0 {vdd} 100n {vdd} 101n 0 400n 0 401n {vdd} 500n {vdd} 501n 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
rclk clksrc clk 1k
vrange0 range0pattern 0 {range0*vdd}
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k

* single-sided falling step 5 ns after clk falls
vgatep gatep 0 2.6
vgaten gaten 0 pwl(0 2.6 905n 2.6 907n 1.41)

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the model bench compares this run with its model's: a 0.5 ns maximum step moves model_stage_g1 by 0.28
* points at ss_3v0_85c, 0.3 ns by 0.10
tran 0.2n 1900n 0 0.3n uic
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
let tail_vds = v(xdut.xota.t1)
let cascode_vds = v(xdut.xota.tail)-v(xdut.xota.t1)
meas tran tail_vds_min_v min tail_vds from=900n to=1900n
meas tran cascode_vds_min_v min cascode_vds from=900n to=1900n
meas tran pin_level_v find v(inn) at=900n
meas tran vin_end find vin at=1900n
let step_mv = vin_end*1000
print step_mv
wrdata settle.txt vout
rusage all
.endc
.end
