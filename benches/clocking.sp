clocking: clock generator, range latch and group drivers through a sequence of range codes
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
rrange1 range1src range1 1k

* range code range1 range0 from gain 1, each edge a 1 ns ramp centred on its time
* frames 2 to 13, at the setup limit: 01 11 10 00 11 01 10 01 00 10 11 00, every change between the three
* ranges, both bits at once among them, and 10 to 11 and back, which are both gain 8
* frames 14 to 25, the same changes at the hold limit, each landing in the next frame
* frames 27 to 35, across the rising clk edge from 2 ns before it to 2 ns after, ascending so that two
* changes never meet in one amplify phase: 01 11 00 10 01 00 11 01 10
* frames 36 to 40, across the falling clk edge from 2 ns before it to 2 ns after: 11 10 00 11 00
* range1 changes at the same times as range0 where both bits change
vrange0 range0pattern 0 pwl(0 0
* at the setup limit
+ {edge(2,-setup_time)-0.5n} 0 {edge(2,-setup_time)+0.5n} {vdd}
+ {edge(4,-setup_time)-0.5n} {vdd} {edge(4,-setup_time)+0.5n} 0
+ {edge(6,-setup_time)-0.5n} 0 {edge(6,-setup_time)+0.5n} {vdd}
+ {edge(8,-setup_time)-0.5n} {vdd} {edge(8,-setup_time)+0.5n} 0
+ {edge(9,-setup_time)-0.5n} 0 {edge(9,-setup_time)+0.5n} {vdd}
+ {edge(10,-setup_time)-0.5n} {vdd} {edge(10,-setup_time)+0.5n} 0
+ {edge(12,-setup_time)-0.5n} 0 {edge(12,-setup_time)+0.5n} {vdd}
+ {edge(13,-setup_time)-0.5n} {vdd} {edge(13,-setup_time)+0.5n} 0
* at the hold limit
+ {edge(14,hold_time)-0.5n} 0 {edge(14,hold_time)+0.5n} {vdd}
+ {edge(16,hold_time)-0.5n} {vdd} {edge(16,hold_time)+0.5n} 0
+ {edge(18,hold_time)-0.5n} 0 {edge(18,hold_time)+0.5n} {vdd}
+ {edge(20,hold_time)-0.5n} {vdd} {edge(20,hold_time)+0.5n} 0
+ {edge(21,hold_time)-0.5n} 0 {edge(21,hold_time)+0.5n} {vdd}
+ {edge(22,hold_time)-0.5n} {vdd} {edge(22,hold_time)+0.5n} 0
+ {edge(24,hold_time)-0.5n} 0 {edge(24,hold_time)+0.5n} {vdd}
+ {edge(25,hold_time)-0.5n} {vdd} {edge(25,hold_time)+0.5n} 0
* across the rising clk edge
+ {edge(27,-2n)-0.5n} 0 {edge(27,-2n)+0.5n} {vdd}
+ {edge(29,-1n)-0.5n} {vdd} {edge(29,-1n)+0.5n} 0
+ {edge(31,0)-0.5n} 0 {edge(31,0)+0.5n} {vdd}
+ {edge(32,0.5n)-0.5n} {vdd} {edge(32,0.5n)+0.5n} 0
+ {edge(33,1n)-0.5n} 0 {edge(33,1n)+0.5n} {vdd}
+ {edge(35,2n)-0.5n} {vdd} {edge(35,2n)+0.5n} 0
* across the falling clk edge
+ {edge(36,reset_time-2n)-0.5n} 0 {edge(36,reset_time-2n)+0.5n} {vdd}
+ {edge(37,reset_time-1n)-0.5n} {vdd} {edge(37,reset_time-1n)+0.5n} 0
+ {edge(39,reset_time+1n)-0.5n} 0 {edge(39,reset_time+1n)+0.5n} {vdd}
+ {edge(40,reset_time+2n)-0.5n} {vdd} {edge(40,reset_time+2n)+0.5n} 0)

vrange1 range1pattern 0 pwl(0 0
+ {edge(3,-setup_time)-0.5n} 0 {edge(3,-setup_time)+0.5n} {vdd}
+ {edge(5,-setup_time)-0.5n} {vdd} {edge(5,-setup_time)+0.5n} 0
+ {edge(6,-setup_time)-0.5n} 0 {edge(6,-setup_time)+0.5n} {vdd}
+ {edge(7,-setup_time)-0.5n} {vdd} {edge(7,-setup_time)+0.5n} 0
+ {edge(8,-setup_time)-0.5n} 0 {edge(8,-setup_time)+0.5n} {vdd}
+ {edge(9,-setup_time)-0.5n} {vdd} {edge(9,-setup_time)+0.5n} 0
+ {edge(11,-setup_time)-0.5n} 0 {edge(11,-setup_time)+0.5n} {vdd}
+ {edge(13,-setup_time)-0.5n} {vdd} {edge(13,-setup_time)+0.5n} 0
+ {edge(15,hold_time)-0.5n} 0 {edge(15,hold_time)+0.5n} {vdd}
+ {edge(17,hold_time)-0.5n} {vdd} {edge(17,hold_time)+0.5n} 0
+ {edge(18,hold_time)-0.5n} 0 {edge(18,hold_time)+0.5n} {vdd}
+ {edge(19,hold_time)-0.5n} {vdd} {edge(19,hold_time)+0.5n} 0
+ {edge(20,hold_time)-0.5n} 0 {edge(20,hold_time)+0.5n} {vdd}
+ {edge(21,hold_time)-0.5n} {vdd} {edge(21,hold_time)+0.5n} 0
+ {edge(23,hold_time)-0.5n} 0 {edge(23,hold_time)+0.5n} {vdd}
+ {edge(25,hold_time)-0.5n} {vdd} {edge(25,hold_time)+0.5n} 0
+ {edge(28,-1.5n)-0.5n} 0 {edge(28,-1.5n)+0.5n} {vdd}
+ {edge(29,-1n)-0.5n} {vdd} {edge(29,-1n)+0.5n} 0
+ {edge(30,-0.5n)-0.5n} 0 {edge(30,-0.5n)+0.5n} {vdd}
+ {edge(31,0)-0.5n} {vdd} {edge(31,0)+0.5n} 0
+ {edge(33,1n)-0.5n} 0 {edge(33,1n)+0.5n} {vdd}
+ {edge(34,1.5n)-0.5n} {vdd} {edge(34,1.5n)+0.5n} 0
+ {edge(35,2n)-0.5n} 0 {edge(35,2n)+0.5n} {vdd}
+ {edge(38,reset_time)-0.5n} {vdd} {edge(38,reset_time)+0.5n} 0
+ {edge(39,reset_time+1n)-0.5n} 0 {edge(39,reset_time+1n)+0.5n} {vdd}
+ {edge(40,reset_time+2n)-0.5n} {vdd} {edge(40,reset_time+2n)+0.5n} 0)

* a 10 ns step limit stopped two corners on timestep too small at a clk breakpoint, and with the group
* drivers 5 ns stopped tt_3v3_27c; the data starts after power-up
.options method=gear reltol=1e-4 rshunt=1e12
.tran 1n {edge(42,5n)} {first-100n} 2n uic

.control
set num_threads=1
run
let ph1 = v(xdut.ph1)
let ph1b = v(xdut.ph1b)
let ph2 = v(xdut.ph2)
let ph2b = v(xdut.ph2b)
let g1 = v(xdut.g1)
let g1b = v(xdut.g1b)
let g8 = v(xdut.g8)
let g8b = v(xdut.g8b)
let use1 = v(xdut.use1)
let use1b = v(xdut.use1b)
let tie1 = v(xdut.tie1)
let tie1b = v(xdut.tie1b)
let use6 = v(xdut.use6)
let use6b = v(xdut.use6b)
let tie6 = v(xdut.tie6)
let tie6b = v(xdut.tie6b)
let rl4 = v(xdut.rl4)
let rl8 = v(xdut.rl8)
set wr_singlescale
set wr_vecnames
* eq is the equality operator of ngspice expressions, so the equalizer gates keep their node names
wrdata clocking.txt clk range0 range1 vdd ph1 ph1b ph2 ph2b g1 g1b g8 g8b use1 use1b tie1 tie1b use6 use6b tie6 tie6b rl4 rl8 v(xdut.eq) v(xdut.eqb)
rusage all
.endc
.end
