.subckt ota vdd vss inp inn outp outn cmc nbias ncasc pcasc rl4 rl8

* input pair
xm1 a1 inp tail vss sg13_hv_nmos w=80u l=1u ng=8 ; moderate inversion at 20 uA, 1.1 mV vt sigma per pair
xm2 a2 inn tail vss sg13_hv_nmos w=80u l=1u ng=8 ; matches xm1

* tail, low-voltage cascode
xmtc tail ncasc t1 vss sg13_hv_nmos w=16u l=0.5u ng=4 ; short cascode keeps headroom for the input common-mode drop
xmt t1 nbias vss vss sg13_hv_nmos w=16u l=1u ng=4 ; 4 bias units, 40 uA

* loads with resistive local common-mode feedback
xm3 a1 c vdd vdd sg13_hv_pmos w=12u l=0.6u ng=4 ; input-referred share goes as 1/l, l kept short for the pole at a1
xm4 a2 c vdd vdd sg13_hv_pmos w=12u l=0.6u ng=4 ; matches xm3
xr1a a1 r1 vss rppd w=1u l=23u ; rl segment of every range, 6 kohm
xr1b1 r1 r1mid vss rppd w=1u l=22.5u ; added in gain-4 and gain-8 amplify, 18 kohm with xr1a, from the settling sweep
xr1b2 r1mid r1g8 vss rppd w=1u l=22.5u ; second bar of the gain-4 segment, drawn folded
xr1c1 r1g8 r1g8mid vss rppd w=1u l=17u ; added in gain-8 amplify, 27 kohm in all, from the stage-settling sweep
xr1c2 r1g8mid c vss rppd w=1u l=17u ; second bar of the gain-8 segment, drawn folded
xr2a a2 r2 vss rppd w=1u l=23u ; matches xr1a
xr2b1 r2 r2mid vss rppd w=1u l=22.5u ; matches xr1b1
xr2b2 r2mid r2g8 vss rppd w=1u l=22.5u ; matches xr1b2
xr2c1 r2g8 r2g8mid vss rppd w=1u l=17u ; matches xr1c1
xr2c2 r2g8mid c vss rppd w=1u l=17u ; matches xr1c2
xms1 r1 rl4 c vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; shorts both upper segments in gain 1 and in reset, ron well under them
xms2 r2 rl4 c vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; matches xms1
xms3 r1g8 rl8 c vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; shorts the gain-8 segment outside gain-8 amplify
xms4 r2g8 rl8 c vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; matches xms3

* 3:1 output mirrors with cascodes
xm5 p1 a1 vdd vdd sg13_hv_pmos w=36u l=0.6u ng=12 ; 3x xm3, 60 uA
xm6 p2 a2 vdd vdd sg13_hv_pmos w=36u l=0.6u ng=12 ; matches xm5
xm5c outp pcasc p1 vdd sg13_hv_pmos w=30u l=0.5u ng=6 ; output resistance for 66 dB
xm6c outn pcasc p2 vdd sg13_hv_pmos w=30u l=0.5u ng=6 ; matches xm5c

* output sinks driven by the common-mode feedback
xm7c outp ncasc n1 vss sg13_hv_nmos w=24u l=0.5u ng=6 ; cascode
xm8c outn ncasc n2 vss sg13_hv_nmos w=24u l=0.5u ng=6 ; matches xm7c
xm7 n1 cmc vss vss sg13_hv_nmos w=24u l=1u ng=4 ; 6 bias units, 60 uA
xm8 n2 cmc vss vss sg13_hv_nmos w=24u l=1u ng=4 ; matches xm7

* start-up while the outputs sit low
* with both outputs near ground the pair is off and the cmfb can only turn the sinks off, so the stage
* would stay there; kick pulls the mirror gates down until either output passes about 1.2 V
xmsu_load1 kick pcasc su1 vdd sg13_hv_pmos w=0.3u l=10u ; about 0.5 uA from pcasc, flows in normal operation
xmsu_load2 su1 pcasc vdd vdd sg13_hv_pmos w=0.3u l=10u ; second half of the long pull-up
xmsu_p kick outp vss vss sg13_hv_nmos w=0.3u l=10u ; weak, so kick falls only once the pair can conduct
xmsu_n kick outn vss vss sg13_hv_nmos w=0.3u l=10u ; matches xmsu_p
xmsu1 a1 kick vss vss sg13_hv_nmos w=0.5u l=1u ; turns xm5 on, which lifts outp
xmsu2 a2 kick vss vss sg13_hv_nmos w=0.5u l=1u ; matches xmsu1

.ends ota
