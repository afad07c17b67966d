frame: seven frames in the three ranges with a range change into and out of each
.param range0=1 range1=0 adc_open=0
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp adcon adconb vdd 0 adc_switched
xadcn outn adcon adconb vdd 0 adc_switched

* adc sampling switch, with adc_open=1 open for conversion from the rising clk edge and closed again
* 5 ns after the falling one, once the reset switch has opened
vadcpattern adcpattern 0 pulse(0 {vdd} 105n 1n 1n 293n 400n)
badcon adcon 0 v=(1-{adc_open})*v(vdd)+{adc_open}*min(v(vdd), v(adcpattern))
badconb adconb 0 v=v(vdd)-v(adcon)

* clock, reset high for 100 ns of each 400 ns frame
vclk clkpattern 0 pulse({vdd} 0 100n 1n 1n 299n 400n)
rclk clksrc clk 1k

* range codes, each change in the middle of an amplify phase and taken at the next reset: gain 4, then
* gain 1 from 1400 ns, gain 8 from 2200 ns, and gain 4 again from 3000 ns with both pins moving at once
vrange0 range0pattern 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 3000n 0 3001n {vdd})
rrange0 range0src range0 1k
vrange1 range1pattern 0 pwl(0 0 2200n 0 2201n {vdd} 3000n {vdd} 3001n 0)
rrange1 range1src range1 1k

* column gates, follower gain about 0.84, each back at 2.6 V 5 ns into the next reset
* gain 4, frame 2: +250 mV, symmetric; frame 3: -125 mV on inp
* gain 1, frame 4: +1 V from inn falling; frame 5: -0.5 V, symmetric
* gain 8, frame 6: +125 mV from inn falling; frame 7: -62.5 mV, symmetric
* gain 4, frame 8: -250 mV on inp
vgatep gatep 0 pwl(0 2.6 905n 2.6 907n 2.749 1205n 2.749 1207n 2.6 1305n 2.6 1307n 2.451 1605n 2.451 1607n 2.6
+ 2105n 2.6 2107n 2.302 2405n 2.302 2407n 2.6 2905n 2.6 2907n 2.5627 3205n 2.5627 3207n 2.6 3305n 2.6 3307n 2.302)
vgaten gaten 0 pwl(0 2.6 905n 2.6 907n 2.451 1205n 2.451 1207n 2.6 1705n 2.6 1707n 1.41 2005n 1.41 2007n 2.6
+ 2105n 2.6 2107n 2.898 2405n 2.898 2407n 2.6 2505n 2.6 2507n 2.451 2805n 2.451 2807n 2.6 2905n 2.6 2907n 2.6373
+ 3205n 2.6373 3207n 2.6)

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 3600n 0 2n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let g1 = v(xdut.g1)
let g8 = v(xdut.g8)
wrdata frame.txt vin vout cm g1 g8

* nets of the analog devices, for measure.stress
wrdata stress.txt v(ibias) v(inn) v(inp) v(outn) v(outp) v(vdd) v(xdut.cmc) v(xdut.eq) v(xdut.eqb) v(xdut.g1) v(xdut.g1b) v(xdut.g8) v(xdut.g8b) v(xdut.loadn) v(xdut.loadp) v(xdut.nbias) v(xdut.ncasc) v(xdut.pcasc) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b) v(xdut.rl4) v(xdut.rl8) v(xdut.tie1) v(xdut.tie1b) v(xdut.tie6) v(xdut.tie6b) v(xdut.use1) v(xdut.use1b) v(xdut.use6) v(xdut.use6b) v(xdut.vcm) v(xdut.xbias.pdrain) v(xdut.xbias.pgate) v(xdut.xbias.unitdrain) v(xdut.xcapn.y) v(xdut.xcapn.z) v(xdut.xcapp.y) v(xdut.xcapp.z) v(xdut.xcmfb.bn) v(xdut.xcmfb.bp) v(xdut.xcmfb.tn) v(xdut.xcmfb.tp) v(xdut.xn) v(xdut.xota.a1) v(xdut.xota.a2) v(xdut.xota.c) v(xdut.xota.kick) v(xdut.xota.n1) v(xdut.xota.n2) v(xdut.xota.p1) v(xdut.xota.p2) v(xdut.xota.r1) v(xdut.xota.r1g8) v(xdut.xota.r1g8mid) v(xdut.xota.r1mid) v(xdut.xota.r2) v(xdut.xota.r2g8) v(xdut.xota.r2g8mid) v(xdut.xota.r2mid) v(xdut.xota.su1) v(xdut.xota.t1) v(xdut.xota.tail) v(xdut.xp)
rusage all
.endc
.end
