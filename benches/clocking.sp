clocking: non-overlap clock generator and range latch through a range sequence
.param first=400n frame=400n reset_time=100n range0=0 range1=0
* range setup and hold at the pins, as in measure/clocking.py
.param setup_time=3.5n hold_time=0
.func edge(k, offset) {first + k*frame + offset}

* whole stage, powered up in the first 400 ns at gain 1
.include spice/keacolumnamp.sp
.include benches/fixture.inc
.include benches/preset.inc
xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp
xfix vdd 0 gatep gaten inp inn ibias fixture
xadcp outp 0 adc
xadcn outn 0 adc
vgatep gatep 0 2.6
vgaten gaten 0 2.6

* clock and range pins
vclock clkpattern 0 pulse(0 {vdd} {first-0.5n} 1n 1n {reset_time-1n} {frame})
rclock clksrc clk 1k
rrange0 range0src range0 1k
vrange1 range1pattern 0 {range1*vdd}
rrange1 range1src range1 1k

* range edges, each a 1 ns ramp centred on its time
vrange0 range0pattern 0 pwl(0 0
* at the setup and hold limits
+ {edge(2,-setup_time)-0.5n} 0 {edge(2,-setup_time)+0.5n} {vdd}
+ {edge(3,hold_time)-0.5n} {vdd} {edge(3,hold_time)+0.5n} 0
+ {edge(5,hold_time)-0.5n} 0 {edge(5,hold_time)+0.5n} {vdd}
+ {edge(7,-setup_time)-0.5n} {vdd} {edge(7,-setup_time)+0.5n} 0
* across the rising clk edge, ascending, so that two changes never meet in one amplify phase
+ {edge(8,-2n)-0.5n} 0 {edge(8,-2n)+0.5n} {vdd}
+ {edge(9,-1.5n)-0.5n} {vdd} {edge(9,-1.5n)+0.5n} 0
+ {edge(10,-1n)-0.5n} 0 {edge(10,-1n)+0.5n} {vdd}
+ {edge(11,-0.5n)-0.5n} {vdd} {edge(11,-0.5n)+0.5n} 0
+ {edge(12,0)-0.5n} 0 {edge(12,0)+0.5n} {vdd}
+ {edge(13,0.5n)-0.5n} {vdd} {edge(13,0.5n)+0.5n} 0
+ {edge(14,1n)-0.5n} 0 {edge(14,1n)+0.5n} {vdd}
+ {edge(15,1.5n)-0.5n} {vdd} {edge(15,1.5n)+0.5n} 0
+ {edge(16,2n)-0.5n} 0 {edge(16,2n)+0.5n} {vdd}
* across the falling clk edge
+ {edge(17,reset_time-2n)-0.5n} {vdd} {edge(17,reset_time-2n)+0.5n} 0
+ {edge(18,reset_time-1.5n)-0.5n} 0 {edge(18,reset_time-1.5n)+0.5n} {vdd}
+ {edge(19,reset_time-1n)-0.5n} {vdd} {edge(19,reset_time-1n)+0.5n} 0
+ {edge(20,reset_time-0.5n)-0.5n} 0 {edge(20,reset_time-0.5n)+0.5n} {vdd}
+ {edge(21,reset_time)-0.5n} {vdd} {edge(21,reset_time)+0.5n} 0
+ {edge(22,reset_time+0.5n)-0.5n} 0 {edge(22,reset_time+0.5n)+0.5n} {vdd}
+ {edge(23,reset_time+1n)-0.5n} {vdd} {edge(23,reset_time+1n)+0.5n} 0
+ {edge(24,reset_time+1.5n)-0.5n} 0 {edge(24,reset_time+1.5n)+0.5n} {vdd}
+ {edge(25,reset_time+2n)-0.5n} {vdd} {edge(25,reset_time+2n)+0.5n} 0)

* a 10 ns step limit stopped two corners on timestep too small at a clk breakpoint; the data starts
* after power-up
.options method=gear reltol=1e-4 rshunt=1e12
.tran 1n {edge(27,5n)} {first-100n} 5n uic

.control
set num_threads=1
run
let ph1 = v(xdut.ph1)
let ph1b = v(xdut.ph1b)
let ph2 = v(xdut.ph2)
let ph2b = v(xdut.ph2b)
let g4 = v(xdut.g1b)
let g4b = v(xdut.g1)
set wr_singlescale
set wr_vecnames
* eq is the equality operator of ngspice expressions, so the equalizer gates keep their node names
wrdata clocking.txt clk range0 vdd ph1 ph1b ph2 ph2b g4 g4b v(xdut.eq) v(xdut.eqb)
rusage all
.endc
.end
