model_equalizer: the equalizing pulse of the clock generator at the corner
* read by measure.model; the generator alone, its eq and eqb lines loaded by the equalizer and its wires as in the
* top cell, the phase lines by the 100 fF that their drivers are sized for; the second reset phase is read
xnoc vdd 0 clk ph1 ph1b ph2 ph2b equalize equalizeb noc
xequalize mid mid equalize equalizeb vdd 0 tgate wn=8u wp=16u
xweq equalize 0 cparasitic c=10f
xweqb equalizeb 0 cparasitic c=10f
xwph1 ph1 0 cparasitic c=100f
xwph1b ph1b 0 cparasitic c=100f
xwph2 ph2 0 cparasitic c=100f
xwph2b ph2b 0 cparasitic c=100f
vmid mid 0 {vdd/2}

* supply in 20 ns, then two frames; clk through 1 kOhm with 1 ns edges, as the benches drive the pin
vdd vdd 0 pwl(0 0 20n {vdd})
vclk clkpattern 0 pulse(0 {vdd} 100n 1n 1n 99n 400n)
bclk clksrc 0 v=min(v(vdd), v(clkpattern))
rclk clksrc clk 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 560n 0 1n uic
let supply = v(vdd)
let pulse = v(equalize)
let phase = v(ph1)
wrdata pulse.txt pulse phase supply
rusage all
.endc
.end
