model_network: capacitor arrays, cmfb sense pair, reset load, wire load scale, switches and equalizer, adc load and column pin impedance at the corner
* read by measure.model; each capacitor sits on its own ac source and its current gives its value
.include benches/fixture.inc
xwire wire 0 cparasitic c=100f
xadc adcnode 0 adc
vwire wire 0 dc 0 ac 1
vadc adcnode 0 dc 0 ac 1

* the capacitor array, one side driven and x held, x's current read, so that wire loads and junctions to
* ground stay out: the sampling capacitor from in, the feedback capacitor from out in gain 4, and with the
* switched group from out in gain 1
xsampling samplingin samplingx samplingout off on vdd 0 capbank
vsamplingin samplingin 0 dc {vdd/2} ac 1
vsamplingx samplingx 0 {vdd/2}
vsamplingout samplingout 0 {vdd/2}
xfeedback feedbackin feedbackx feedbackout on off vdd 0 capbank
vfeedbackin feedbackin 0 {vdd/2}
vfeedbackx feedbackx 0 {vdd/2}
vfeedbackout feedbackout 0 dc {vdd/2} ac 1
xunity unityin unityx unityout off on vdd 0 capbank
vunityin unityin 0 {vdd/2}
vunityx unityx 0 {vdd/2}
vunityout unityout 0 dc {vdd/2} ac 1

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
* switch again 250 mV lower, where the virtual ground sits after a full-scale single-sided step at gain 1
xgroup groupa groupb on off vdd 0 tgate wn=1u wp=2u
xgrouplow grouplowa grouplowb on off vdd 0 tgate wn=1u wp=2u
xidle idlea idleb on off vdd 0 tgate wn=0.5u wp=1u
xload loada loadb on off vdd 0 tgate wn=4u wp=8u
vgroup groupa 0 dc {vdd/2} ac 1
vidle idlea 0 dc {vdd/2} ac 1
vload loada 0 dc {vdd/2} ac 1
vgroupb groupb 0 {vdd/2}
vgrouplow grouplowa 0 dc {vdd/2-0.25} ac 1
vgrouplowb grouplowb 0 {vdd/2-0.25}
vidleb idleb 0 {vdd/2}
vloadb loadb 0 {vdd/2}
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
let feedback_c = abs(imag(i(vfeedbackx)))/(2*pi*frequency)
let feedback_group_c = abs(imag(i(vunityx)))/(2*pi*frequency)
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
wrdata network.txt sampling_c feedback_c feedback_group_c sense_c reset_load_c wire_c adc_c pin_z switched_y group_g group_low_g idle_g load_g equalize_g open_c
rusage all
.endc
.end
