* class-ab absolute value of irp - irn, delivered at half scale as two sourced copies
* the core is a cross-coupled quad: ma and m3 share s1, m4 and mb share s2, so ia ib = (ib ib2) / 625
.subckt absv vdd vss irp irn iout1 iout2 ib ib2

* input copies at half scale
xpp1 irp irp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes against one copy
xpp2 irp irp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp3 x irp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn1 irn irn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2 irn irn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn3 nn irn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn1 nn nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, its error is an input offset
xnn2 x nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair at s1, both diodes
xma x x s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ic 0.05 at 12.5 na
xm3 ib ib s1 vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ 25 times ma, sets im = 0.1 na
xs1 s1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps s1 near 0.3 v

* pair at s2, flipped voltage follower
xm4 ib2 x s2 vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.6 ps=50.6
xs2 s2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, lifts ib2 to give m4 drain room
xmb pb ib s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf ib2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ follower loop compensation, 0.5 pf against the pole at s2

* ib returned to x
xpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, ia + ib
xma2 sum x s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 sum ib s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo1 iout1 sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2 iout2 sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwx x vss 10f
cws1 s1 vss 5f
cws2 s2 vss 5f
cwb ib vss 5f
cwpb pb vss 3f
cwsum sum vss 5f
.ends absv
