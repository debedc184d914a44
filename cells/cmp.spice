.subckt cmp iyp iyn ihys eq cmpo ib en vdd vss

* input mirrors
* The diodes run in weak inversion because a long pfet would need more than
* 1 V of gate drive and pull the pins under 0.6 V at slow_cold. Their area sets
* the offset, and the copies run at half current to save supply.
xpa iyp iyp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ area for matching, low vsg
xpao casp iyp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half copy of iyp
xpac sum iyp casp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt cascode on the diode gate
xpn iyn iyn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ same as xpa
xpno casn iyn vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ same as xpao
xpnc copy iyn casn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xpac

* copy of iyn turned around
* The lvt cascodes sit on the diode gate in both branches, so both stacks see
* the same drain voltage and the sum node gets a high output resistance.
xncc copy copy ncd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vgs keeps the stack saturated
xnc1 ncd copy stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, low gm/id for matching
xnc2 stack1 copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, low gm/id for matching
xnoc sum copy nco vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xncc
xnco1 nco copy stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnc1
xnco2 stack2 copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnc2

* hysteresis steering
xnh ihys ihys vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 0 to 4 na
xnho steer ihys vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xnh
xnsp iyp cmpo steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for low off leakage
xnsn iyn mid steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for low off leakage

* stage limits
xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 2.5 na

* first stage, class a, limited by xn1l
* A pfet input puts the trip point near vdd - 0.8 V, inside the range where
* both cascodes on the sum node stay saturated.
xp1 mid sum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on sum
xn1l mid ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xnb

* equalise
xne sum eq mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for low off leakage

* output stage, class a, limited by xn2l
xp2 cmpo mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xp1
xn2l cmpo ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xnb

* standby hold
* With en low the bias is off and nothing drives cmpo, so the logic inputs it
* feeds would float and draw current. This pfet holds it at vdd instead.
xph cmpo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and 1 um long, so it leaks about 3 pa against the 2.5 na of xn2l while en is high

.ends
