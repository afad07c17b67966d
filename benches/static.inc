* a phase held static for ac and noise, with the power-up pins released
* x has no dc path in amplify, so a 100 mohm path to its opposite output gives it the level that reset leaves;
* cmc gets the level that the refresh leaves on the sense capacitors in the same way; through 1 gohm the gate
* leakage of the input pair and of the sinks moved x and cmc by 10 to 18 mV
rxp xdut.xp outn 100meg noisy=0
rxn xdut.xn outp 100meg noisy=0
rcmcstatic cmcref xdut.cmc 100meg noisy=0

* the reset load floats in amplify; left to leakage alone its plates stopped the operating point at ff_3v0_85c
rloadp xdut.loadp outp 100meg noisy=0
rloadn xdut.loadn outn 100meg noisy=0

* the range latch held at its state, so that a static phase cannot settle in the other one; through 10 kohm
* the latch's own gates held it in the other state at ff_3v6_0c, with the master node at 0.8 V
rmaster4static xdut.xrange.master4 rangestate4 100 noisy=0
rslave4static xdut.xrange.slave4 rangestate4 100 noisy=0
rmaster8static xdut.xrange.master8 rangestate8 100 noisy=0
rslave8static xdut.xrange.slave8 rangestate8 100 noisy=0
