stab: loop gain broken at the ota outputs
* measure.loopbench supplies keacolumnamp_probed, the top cell with the probe at the ota outputs,
* and the parameters range0, common, reset_phase and adc_on of each run
.param run=1 range1=0
.include benches/fixture.inc
.include benches/preset.inc
.include benches/static.inc
.include benches/probe.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp_probed
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp adcon adconb vdd 0 adc_switched
xadcn outn adcon adconb vdd 0 adc_switched
vadcon adcon 0 {vdd*adc_on}
vadconb adconb 0 {vdd*(1-adc_on)}

* a running clock for the switched steady state, then the same phase held static for the loop; the
* equalizing pulse has ended in a static reset phase and never starts in amplify, so eq is low in every run
vclkamplify clkpattern clkreset pulse(0 {vdd*clocked*(1-reset_phase)} 300n 1n 1n 99n 400n)
vclkreset clkreset 0 pulse({vdd*reset_phase} {vdd*reset_phase*(1-clocked)} 100n 1n 1n 299n 400n)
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
set wr_singlescale
set wr_vecnames

* static phase, which measure.loopbench compares with the switched steady state
op
let op_x = v(xdut.xp)
let op_outp = v(outp)
let op_outn = v(outn)
let op_cmc = v(xdut.cmc)
let op_g1 = v(xdut.g1)
let op_g8 = v(xdut.g8)
let op_ph1 = v(xdut.ph1)
let op_ph2 = v(xdut.ph2)
print op_x op_outp op_outn op_cmc op_g1 op_g8 op_ph1 op_ph2

* voltage and current injection
ac dec 20 1k 3g
let loop_voltage = v(xdut.xprobe.voltage)
let loop_current = v(xdut.xprobe.current)

* the pole at a1 is a differential figure, so the common-mode runs leave it out
let injected_common = v(xdut.ota_outp)-v(outp)+v(xdut.ota_outn)-v(outn)
if abs(injected_common[0]) < 0.5
  let a1_gain = abs((v(xdut.xota.a1)-v(xdut.xota.a2))/(v(xdut.xp)-v(xdut.xn)))
  let a1_share = a1_gain/a1_gain[0]
  meas ac pole_a1 when a1_share=0.7071 fall=1
  let pole_a1_mhz = pole_a1/1e6
  print pole_a1_mhz
end
wrdata probe_voltage.txt loop_voltage loop_current
alterparam run=2
rusage all
reset
ac dec 20 1k 3g
let loop_voltage = v(xdut.xprobe.voltage)
let loop_current = v(xdut.xprobe.current)
wrdata probe_current.txt loop_voltage loop_current
rusage all
.endc
.end
