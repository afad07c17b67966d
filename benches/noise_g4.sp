noise_g4: output noise in amplify and virtual-ground noise in reset, gain 4; gain 8 with range1=1 (bench noise_g8)
* measure.loopbench runs it once for each phase (reset_phase 0 and 1) from its switched steady state
.param range0=1 range1=0 reset_phase=0 adc_on=1 inject=0
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
.include benches/static.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc

* a running clock for the switched steady state, then the same phase held static
vclkamplify clkpattern clkreset pulse(0 {vdd*clocked*(1-reset_phase)} 300n 1n 1n 99n 400n)
vclkreset clkreset 0 pulse({vdd*reset_phase} {vdd*reset_phase*(1-clocked)} 100n 1n 1n 299n 400n)
rclk clksrc clk 1k
vrange0 range0pattern 0 {range0*vdd}
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k
vgatep gatep 0 dc 2.6 ac 1
vgaten gaten 0 2.6

* ratio from x to the output, in the transient with the clock running (reset phases from 0, 400, 800 ns)
* a differential current at the mirror nodes moves x, the ota inputs and the outputs in the reset phase as the
* ota's own noise does, +inject from 800 ns and -inject from 1200 ns, and stops once the reset switch has opened
iinject xdut.xota.a2 xdut.xota.a1 pwl(0 0 805n 0 806n {inject} 903n {inject} 904n 0 1205n 0 1206n {-inject}
+ 1303n {-inject} 1304n 0)

* the output differential in amplify, the virtual-ground differential in reset
enoiseamplify noiseout noisereset outp outn {1-reset_phase}
enoisereset noisereset 0 xdut.xp xdut.xn {reset_phase}

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
noise v(noiseout) vgatep dec 20 1k 1g 1
setplot noise1

* the column devices are written so that the post script can leave them out
wrdata noise.txt onoise_spectrum onoise_n.xfix.xcolp.xfollower.nsg13_hv_nmos onoise_n.xfix.xcolp.xsink.nsg13_hv_nmos onoise_n.xfix.xcoln.xfollower.nsg13_hv_nmos onoise_n.xfix.xcoln.xsink.nsg13_hv_nmos onoise_n.xfix.xsinkdiode.nsg13_hv_nmos
rusage all
.endc
.end
