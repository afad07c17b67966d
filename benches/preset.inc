* power-up inside the first reset phase
* ngspice's operating point fails on the clock generator, the range latch and the switched nodes, so every
* transient starts from a discharged circuit (uic): the supply rises in 20 ns, and the range latch, the
* outputs and cmc are held in the wanted state until 80 ns; cmc has no dc path, and its pin gives it the level that the
* refresh leaves on the sense capacitors; vcm is held at mid-supply until 480 ns, past the first charge of the
* refresh capacitors, which would otherwise pull it down for microseconds
.param power_up=1
vpin pin 0 pwl(0 {power_up} 80n {power_up} 81n 0)
.model pin_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.model pin_switch_cmc sw vt=0.5 vh=0.1 ron=10k roff=1e15
brangestate4 rangestate4 0 v={max(range0, range1)}*v(vdd)
brangestate8 rangestate8 0 v={range1}*v(vdd)
smaster4 xdut.xrange.master4 rangestate4 pin 0 pin_switch
sslave4 xdut.xrange.slave4 rangestate4 pin 0 pin_switch
smaster8 xdut.xrange.master8 rangestate8 pin 0 pin_switch
sslave8 xdut.xrange.slave8 rangestate8 pin 0 pin_switch
bcmcref cmcref 0 v=max(0, min(vdd/2, (v(outp)+v(outn))/2-v(xdut.vcm)+v(xdut.nbias)))
scmc xdut.cmc cmcref pin 0 pin_switch_cmc
bvcmref vcmref 0 v=v(vdd)/2
soutp outp vcmref pin 0 pin_switch
soutn outn vcmref pin 0 pin_switch
vpinvcm pinvcm 0 pwl(0 {power_up} 480n {power_up} 481n 0)
svcm xdut.vcm vcmref pinvcm 0 pin_switch

* supply, ramped only in a transient (power_up=0 for a static phase), and clamped control inputs
vdd vdd 0 pwl(0 {vdd*(1-power_up)} 20n {vdd})
bclk clksrc 0 v=min(v(vdd), v(clkpattern))
brange0 range0src 0 v=min(v(vdd), v(range0pattern))
brange1 range1src 0 v=min(v(vdd), v(range1pattern))
