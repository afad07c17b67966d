frame: four frames in both ranges with a range change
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

* gain 4 until the middle of the fourth amplify phase
vrange0 range0pattern 0 pwl(0 {vdd} 1400n {vdd} 1401n 0)
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k

* column gates, follower gain about 0.84
* frame 2: +250 mV, symmetric; frame 3: -125 mV on inp; frame 4: +1 V from inn falling; frame 5: -0.5 V, symmetric
vgatep gatep 0 pwl(0 2.6 905n 2.6 907n 2.749 1205n 2.749 1207n 2.6 1305n 2.6 1307n 2.451 1605n 2.451 1607n 2.6 2105n 2.6 2107n 2.302)
vgaten gaten 0 pwl(0 2.6 905n 2.6 907n 2.451 1205n 2.451 1207n 2.6 1705n 2.6 1707n 1.41 2005n 1.41 2007n 2.6 2105n 2.6 2107n 2.898)

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 2400n 0 2n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let g4 = v(xdut.g4)
wrdata frame.txt vin vout cm g4

* nets of the analog devices, for measure.stress
wrdata stress.txt v(ibias) v(inn) v(inp) v(outn) v(outp) v(vdd) v(xdut.cmc) v(xdut.eq) v(xdut.eqb) v(xdut.g4) v(xdut.g4b) v(xdut.loadn) v(xdut.loadp) v(xdut.nbias) v(xdut.ncasc) v(xdut.pcasc) v(xdut.rlhigh) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b) v(xdut.vcm) v(xdut.xbias.pdrain) v(xdut.xbias.pgate) v(xdut.xbias.unitdrain) v(xdut.xcapn.y) v(xdut.xcapp.y) v(xdut.xcmfb.bn) v(xdut.xcmfb.bp) v(xdut.xcmfb.tn) v(xdut.xcmfb.tp) v(xdut.xn) v(xdut.xota.a1) v(xdut.xota.a2) v(xdut.xota.c) v(xdut.xota.kick) v(xdut.xota.n1) v(xdut.xota.n2) v(xdut.xota.p1) v(xdut.xota.p2) v(xdut.xota.r1) v(xdut.xota.r1mid) v(xdut.xota.r2) v(xdut.xota.r2mid) v(xdut.xota.su1) v(xdut.xota.t1) v(xdut.xota.tail) v(xdut.xp)
rusage all
.endc
.end
