gain: gain 4 from a +250 mV and a -250 mV frame; gain 8 with range1=1 and full_scale=0.149, +125 mV and -125 mV
* full_scale is the gate step of a full-scale frame, half of it on each side (follower gain about 0.84)
.param range0=1 range1=0 full_scale=0.298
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

* frame 2: +full scale, frame 3: -full scale, both symmetric
vgatep gatep 0 pwl(0 2.6 905n 2.6 907n {2.6+full_scale/2} 1205n {2.6+full_scale/2} 1207n 2.6 1305n 2.6
+ 1307n {2.6-full_scale/2})
vgaten gaten 0 pwl(0 2.6 905n 2.6 907n {2.6-full_scale/2} 1205n {2.6-full_scale/2} 1207n 2.6 1305n 2.6
+ 1307n {2.6+full_scale/2})

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 0.2n 1600n 0 5n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
meas tran vin_open2 find vin at=903n
meas tran vin_end2 find vin at=1199n
meas tran vout_end2 find vout at=1199n
meas tran vin_open3 find vin at=1303n
meas tran vin_end3 find vin at=1599n
meas tran vout_end3 find vout at=1599n
let gain = (vout_end2 - vout_end3)/((vin_end2 - vin_open2) - (vin_end3 - vin_open3))
let error_pct = abs(gain/nominal_gain - 1)*100
* the figures carry the range in their names, since the rows of each range read their own
if nominal_gain = 8
  let gain_g8 = gain
  let error_g8_pct = error_pct
  print gain_g8 error_g8_pct
else
  if nominal_gain = 4
    let gain_g4 = gain
    let error_g4_pct = error_pct
    print gain_g4 error_g4_pct
  else
    let gain_g1 = gain
    let error_g1_pct = error_pct
    print gain_g1 error_g1_pct
  end
end
rusage all
.endc
.end
