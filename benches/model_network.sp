model_network: capacitor arrays, cmfb sense pair, reset load, wire load scale, switches and equalizer, adc load and column pin impedance at the corner
* read by measure.model; each capacitor sits on its own ac source and its current gives its value
.include benches/fixture.inc
xwire wire 0 cparasitic c=100f
xadc adcnode 0 adc
vwire wire 0 dc 0 ac 1
vadc adcnode 0 dc 0 ac 1

* the capacitor array, one side driven and x held, x's current read, so that wire loads and junctions to
* ground stay out: the sampling capacitor from in; from out, the feedback of gain 8 (the fixed unit), of gain 4
* (with the one-unit group) and of gain 1 (with both groups); capbank's selects are use1 use1b tie1 tie1b
* use6 use6b tie6 tie6b
xsampling samplingin samplingx samplingout on off off on on off off on vdd 0 capbank
vsamplingin samplingin 0 dc {vdd/2} ac 1
vsamplingx samplingx 0 {vdd/2}
vsamplingout samplingout 0 {vdd/2}
xgain8 gain8in gain8x gain8out off on on off off on on off vdd 0 capbank
vgain8in gain8in 0 {vdd/2}
vgain8x gain8x 0 {vdd/2}
vgain8out gain8out 0 dc {vdd/2} ac 1
xgain4 gain4in gain4x gain4out on off off on off on on off vdd 0 capbank
vgain4in gain4in 0 {vdd/2}
vgain4x gain4x 0 {vdd/2}
vgain4out gain4out 0 dc {vdd/2} ac 1
xgain1 gain1in gain1x gain1out on off off on on off off on vdd 0 capbank
vgain1in gain1in 0 {vdd/2}
vgain1x gain1x 0 {vdd/2}
vgain1out gain1out 0 dc {vdd/2} ac 1

* the array's own loads to ground: x driven in gain 8 with in and out held, which adds the sampling and the
* fixed feedback capacitor; y and z driven inside an instance whose group switches are all open, which adds
* each group's capacitor to out
xnodex nodexin nodex nodexout off on on off off on on off vdd 0 capbank
vnodexin nodexin 0 {vdd/2}
vnodex nodex 0 dc {vdd/2} ac 1
vnodexout nodexout 0 {vdd/2}
xnodes nodesin nodesx nodesout off on off on off on off on vdd 0 capbank
vnodesin nodesin 0 {vdd/2}
vnodesx nodesx 0 {vdd/2}
vnodesout nodesout 0 {vdd/2}
vnodey xnodes.y 0 dc {vdd/2} ac 1
vnodez xnodes.z 0 dc {vdd/2} ac 1

* the coupling of x to its own feedback output and to the other output, copied from the top cell by
* measure.model; x held and each output driven apart
xcouplingown couplingownx couplingown couplingownother x_coupling
vcouplingownx couplingownx 0 0
vcouplingown couplingown 0 dc 0 ac 1
vcouplingownother couplingownother 0 0
xcouplingother couplingotherx couplingotherown couplingother x_coupling
vcouplingotherx couplingotherx 0 0
vcouplingotherown couplingotherown 0 0
vcouplingother couplingother 0 dc 0 ac 1

* the cmfb in amplify, both outputs driven together and cmc held, so its current is the sense capacitance
* alone
xcmfb vdd 0 senseout senseout sensevcm sensebias sensecmc off on on off cmfb
vsenseout senseout 0 dc {vdd/2} ac 1
vsensecmc sensecmc 0 1
vsensevcm sensevcm 0 {vdd/2}
vsensebias sensebias 0 1

* the reset load across the outputs, its capacitors copied from the top cell by measure.model
xresetload resetloadp 0 reset_load
vresetload resetloadp 0 dc 0 ac 1

* adc capacitor behind its closed sampling switch, as the stability benches load the outputs
xadcswitched switched adcon adconb vdd 0 adc_switched
vswitched switched 0 dc {vdd/2} ac 1
vadcon adcon 0 {vdd}
vadconb adconb 0 0

* closed switches of the top cell and capbank at mid-supply, each driven from one end, and the group
* switch again 250 mV lower, where the virtual ground sits after a full-scale single-sided step at gain 1;
* an open reset switch driven from its x end, the current of its other end the part across it
xgroup groupa groupb on off vdd 0 tgate wn=1u wp=2u
xgrouplow grouplowa grouplowb on off vdd 0 tgate wn=1u wp=2u
xidle idlea idleb on off vdd 0 tgate wn=0.5u wp=1u
xload loada loadb on off vdd 0 tgate wn=4u wp=8u
xresetopen reseta resetb off on vdd 0 tgate wn=1u wp=2u
vgroup groupa 0 dc {vdd/2} ac 1
vidle idlea 0 dc {vdd/2} ac 1
vload loada 0 dc {vdd/2} ac 1
vreset reseta 0 dc {vdd/2} ac 1
vgroupb groupb 0 {vdd/2}
vgrouplow grouplowa 0 dc {vdd/2-0.25} ac 1
vgrouplowb grouplowb 0 {vdd/2-0.25}
vidleb idleb 0 {vdd/2}
vloadb loadb 0 {vdd/2}
vresetb resetb 0 {vdd/2}
von on 0 {vdd}
voff off 0 0

* the output equalizer, closed at mid-supply driven from one end, and open with its ends driven apart as
* the amplify phase drives the outputs, which gives its junctions and its coupling across as one capacitance
xequalizer equalizera equalizerb on off vdd 0 tgate wn=8u wp=16u
xequalizeropen openp openn off on vdd 0 tgate wn=8u wp=16u
vequalizer equalizera 0 dc {vdd/2} ac 1
vequalizerb equalizerb 0 {vdd/2}
vopenp openp 0 dc {vdd/2} ac 1
vopenn openn 0 dc {vdd/2} ac 1 180

* column of the settling benches, gate at its level before the step, with an ac current into one pin
xfix vdd 0 gate gate inp inn ibias fixture
vgate gate 0 2.6
vdd vdd 0 {vdd}
vibias ibias 0 1
ipin 0 inp dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pin_level = v(inp)
print pin_level
ac dec 20 1k 3g
let sampling_c = abs(imag(i(vsamplingx)))/(2*pi*frequency)
let feedback_g8_c = abs(imag(i(vgain8x)))/(2*pi*frequency)
let feedback_g4_c = abs(imag(i(vgain4x)))/(2*pi*frequency)
let feedback_g1_c = abs(imag(i(vgain1x)))/(2*pi*frequency)
let node_x_c = abs(imag(i(vnodex)))/(2*pi*frequency)
let node_y_c = abs(imag(i(vnodey)))/(2*pi*frequency)
let node_z_c = abs(imag(i(vnodez)))/(2*pi*frequency)
let reset_open_c = abs(imag(i(vreset)))/(2*pi*frequency)
let reset_across_c = abs(imag(i(vresetb)))/(2*pi*frequency)
let own_coupling_c = abs(imag(i(vcouplingownx)))/(2*pi*frequency)
let other_coupling_c = abs(imag(i(vcouplingotherx)))/(2*pi*frequency)
let sense_c = abs(imag(i(vsensecmc)))/(2*pi*frequency)
let reset_load_c = abs(imag(i(vresetload)))/(2*pi*frequency)
let wire_c = abs(imag(i(vwire)))/(2*pi*frequency)
let adc_c = abs(imag(i(vadc)))/(2*pi*frequency)
let pin_z = v(inp)
let switched_y = -i(vswitched)
let group_g = -real(i(vgroup))
let group_low_g = -real(i(vgrouplow))
let idle_g = -real(i(vidle))
let load_g = -real(i(vload))
let equalize_g = -real(i(vequalizer))
let open_c = abs(imag(i(vopenp)))/(2*pi*frequency)
wrdata network.txt sampling_c feedback_g8_c feedback_g4_c feedback_g1_c node_x_c node_y_c node_z_c reset_open_c reset_across_c own_coupling_c other_coupling_c sense_c reset_load_c wire_c adc_c pin_z switched_y group_g group_low_g idle_g load_g equalize_g open_c
rusage all
.endc
.end
