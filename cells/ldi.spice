* log-domain integrator with fvf buffer, three log-domain terms, mirror subtractor and state capacitor
* the term "pl" adds +i (x_j - x_r) to the state, "mi" and "da" add -i (x_j - x_r)
.subckt ldi vdd vss b g cq preset ibuf ipl jpl rpl imi jmi rmi ida jda rda cap_w=100 cap_l=100
+ term_w=4 term_l=8 sub_w=2 sub_l=8 mir_w=2 mir_l=8 buf_w=2 shunt_w=0.42

* state capacitor
xcs c vss sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}

* fvf buffer, b follows c at constant current
xmf ibuf c b vss sky130_fd_pr__nfet_01v8 w={buf_w} l=2 ad={0.29*buf_w} as={0.29*buf_w} pd={2*buf_w+0.58} ps={2*buf_w+0.58} $ follower, weak inversion at ibuf
xms b ibuf vss vss sky130_fd_pr__nfet_01v8 w={shunt_w} l=8 ad={0.29*shunt_w} as={0.29*shunt_w} pd={2*shunt_w+0.58} ps={2*shunt_w+0.58} $ shunt, weak so that its gate clears b

* start-up: when the follower starves its drain rises and charges c, off in normal operation
xmk vdd ibuf c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to lift 40 pF in tens of us
xcc ibuf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ loop compensation, 0.2 pf

* floor of b about 0.1 v below rest: a copy of the vq reference device sources into b
* only when b drops well below vq, so a discharged state starts near rest instead of at a huge modulation
xcl vdd g b vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iq at rest, absorbed by the shunt

* preset: c held at its rest level cq from enable until cal rises
* The buffer stays in its loop, so b sits at vq and the follower's drain at
* its operating point when the preset ends. Holding b at vq with the shunt
* opened instead left that drain near vdd, and the release kicked every
* state far enough to saturate row 2 through the boost.
* At slow_cold the nfet alone has under 0.1 V of overdrive at the rest level,
* so an lvt pfet in parallel carries the preset there.
xps c preset cq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small diffusion on c
xpp c presetn cq vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small diffusion on c
xpi1 presetn preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi2 presetn preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* positive term
xp1 ipl ipl b vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58} $ sizes from the row, its replica alike
xp2 sn ipl jpl vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}
xp3 sp ipl rpl vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}

* negative term
xm1 imi imi b vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}
xm2 sp imi jmi vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}
xm3 sn imi rmi vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}

* damping or second negative term
xd1 ida ida b vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}
xd2 sp ida jda vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}
xd3 sn ida rda vss sky130_fd_pr__nfet_01v8 w={term_w} l={term_l} ad={0.29*term_w} as={0.29*term_w} pd={2*term_w+0.58} ps={2*term_w+0.58}

* mirror subtractor, sp charges c and sn discharges it
xsp1 sp sp vdd vdd sky130_fd_pr__pfet_01v8 w={sub_w} l={sub_l} ad={0.29*sub_w} as={0.29*sub_w} pd={2*sub_w+0.58} ps={2*sub_w+0.58} $ long for matching at nA
xsp2 c sp vdd vdd sky130_fd_pr__pfet_01v8 w={sub_w} l={sub_l} ad={0.29*sub_w} as={0.29*sub_w} pd={2*sub_w+0.58} ps={2*sub_w+0.58}
xsn1 sn sn vdd vdd sky130_fd_pr__pfet_01v8 w={sub_w} l={sub_l} ad={0.29*sub_w} as={0.29*sub_w} pd={2*sub_w+0.58} ps={2*sub_w+0.58}
xsn2 vb sn vdd vdd sky130_fd_pr__pfet_01v8 w={sub_w} l={sub_l} ad={0.29*sub_w} as={0.29*sub_w} pd={2*sub_w+0.58} ps={2*sub_w+0.58}

* nmos mirror with its output cascoded to the input's drain voltage, because the long nfet's
* output conductance otherwise gives a few percent of systematic error at the 0.5 V difference
xnc1 vb vb nd vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked diode sets the cascode gate
xnd1 nd nd vss vss sky130_fd_pr__nfet_01v8 w={mir_w} l={mir_l} ad={0.29*mir_w} as={0.29*mir_w} pd={2*mir_w+0.58} ps={2*mir_w+0.58}
xnd2 y nd vss vss sky130_fd_pr__nfet_01v8 w={mir_w} l={mir_l} ad={0.29*mir_w} as={0.29*mir_w} pd={2*mir_w+0.58} ps={2*mir_w+0.58}
xnc2 c vb y vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds y at nd

* estimated wire loads
cwc c vss 20f
cwb b vss 15f
cwp sp vss 5f
cwn sn vss 5f
cwd nd vss 3f
.ends ldi
