ldi_unity: unity-gain frequency of row 4's integrator from its differential input to its state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ldi4.spice

vsupply vdd 0 {vdd}

* row 4's bias as the filter's bias block gives it, from the PTAT reference
bibuf vdd ibuf i=20n*(temper+273.15)/300.15
bipl vdd ipl i=70n*(temper+273.15)/300.15
bimi vdd imi i=40n*(temper+273.15)/300.15
bida vdd ida i=30n*(temper+273.15)/300.15

* copy of the compressors' gate line and quiescent reference, 40 nA each
big vdd ig i=40n*(temper+273.15)/300.15
xg1 ig ig g2 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
biq vdd iq i=40n*(temper+273.15)/300.15
xq1 iq ig vq 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq2 vq iq 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* copy of the rest-level follower, so that cq sits at the state's rest level
bir vdd ir i=5n*(temper+273.15)/300.15
xrs ir cq vq 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrk vdd ir cq 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb cq vq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* differential input about vq, where the compressors rest; row 3 at rest on jmi
vup vup vq dc 0 ac 0.5
vun vun vq dc 0 ac 0.5 180
vpreset preset 0 {vdd}

* row 3's positive term on b4, its load in the filter, at 20 nA
bil vdd il i=20n*(temper+273.15)/300.15
xl1 il il vq 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xl2 vdd il b4 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

xdut vdd 0 b4 ig cq preset ibuf ipl vup vun imi vq vq ida b4 vq ldi4

* The preset holds c at its rest level for a well-conditioned operating point,
* which the released integrator then starts from; from a cold start Newton
* does not converge at this current level.
* The damping term a44 = 30 nA against b4 = 70 nA makes a first-order low pass
* with a DC gain of 7.4 dB, crossing unity near sqrt(70^2 - 30^2) nA / (2 pi C U),
* where U is Ut over the source slope of the terms and the follower's coupling.
* Currents and Ut are both PTAT, so the crossing moves over the corners with
* those slopes and the MIM capacitance, as the filter's upper corner does. The row holds
* it to the specification's 5.5 to 9 kHz for that corner, scaled from the 7007 Hz
* that the filter gives at typical on the drawn rows to this row's 19643 Hz there:
* 15.4 to 25.2 kHz (extracted layout, signoff sim and signoff run, after row 4's
* capacitor grew by 5% to centre the filter; the same rule on the first drawn
* capacitor gave 17.0 to 27.8 kHz).
.control
set num_threads=1
op
alter vpreset dc=0
ac dec 100 100 10meg
meas ac f_unity_hz when vdb(b4)=0
meas ac gain_low_db find vdb(b4) at=100
.endc
.end
