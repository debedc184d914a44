* log compressors of the two gm output currents and the quiescent log voltage vq
* vg is the shared gate line; each compressor is a flipped voltage follower whose follower carries the input current
.subckt lcomp vdd vss iup iun vup vun vq cq iq ig ir

* gate line, two diodes stacked
xg1 ig ig g2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 nA, eight times the width of the 5 nA line, so the line keeps its level
xg2 g2 g2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, sets vq near 0.4 V

* compressor of iup
xu1 iup ig vup vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 50 nA, deep weak inversion
xu2 vup iup vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shunt
xcu iup vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* compressor of iun
xn1 iun ig vun vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn2 vun iun vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn iun vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* quiescent reference, same current density as the compressors at rest
* vq is the reference of every term and of the expander balance, so its noise
* reaches the output unscaled. Line and reference run at 40 nA for that.
xq1 iq ig vq vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ density of the compressors, 8/10 of their width at 40 nA
xq2 vq iq vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ shunt sinks every replica current, about 250 nA, with iq clear of vq
xcq iq vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, dominant pole of the vq loop against the terms on vq

* rest level cq of the integrator capacitors, for their preset
* A copy of the integrators' follower at their buffer current senses cq
* against vq, and a complementary follower drives it. The pfet half pulls cq
* back down when vq overshoots at start-up, which the bleed alone took ms to
* undo. Once cq has settled the pfet is off.
xrs ir cq vq vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the integrator follower, at ir = ibuf
xrk vdd ir cq vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at slow_cold, lifts 200 pF in about 100 us
xrd vss ir cq cq sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own well on cq, so no body effect
xrb cq vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleed, tens of pA to a few nA over the corners
xrc cq vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pF, dominant pole of the loop once the preset ends

cwu vup vss 10f
cwn vun vss 10f
cwq vq vss 30f
.ends lcomp
