recovery_g4: gain 4, a +250 mV frame after a frame four times full scale on each side; gain 8 with range1=1 and full_scale=0.149
.param range0=1 range1=0
.param full_scale=0.298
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

* column gates from 2.6 V, full_scale the gate step of a full-scale frame (follower gain about 0.84)
* frame 2: +full scale after a zero frame; frame 3: inn falls four times full scale; frame 4: +full scale;
* frame 5: inp falls four times full scale; frame 6: +full scale; each gate returns 5 ns into the next reset
vgatep gatep 0 pwl(0 2.6 2105n 2.6 2107n {2.6-4*full_scale} 2405n {2.6-4*full_scale} 2407n 2.6)
vgaten gaten 0 pwl(0 2.6 905n 2.6 907n {2.6-full_scale} 1205n {2.6-full_scale} 1207n 2.6
+ 1305n 2.6 1307n {2.6-4*full_scale} 1605n {2.6-4*full_scale} 1607n 2.6
+ 1705n 2.6 1707n {2.6-full_scale} 2005n {2.6-full_scale} 2007n 2.6
+ 2505n 2.6 2507n {2.6-full_scale})

.save v(inp) v(inn) v(outp) v(outn)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the figures fall as the step grows: recovery_g4 by 2.4% at this 1 ns step and a quarter or more at 5 ns (ss_3v0_85c)
tran 0.2n 2800n 0 1n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata recovery.txt vin vout v(outp) v(outn)
rusage all
.endc
.end
