* source-degenerated pmos pair, low-threshold devices for the 0.7 V input common mode at 1.62 V
* tails itp and itn are bias outputs, so the degeneration carries no dc
.subckt gm vdd vss gp gn itp itn iup iun

* The wells sit on vdd. Their body effect lifts the sources by about 250 mV
* at 0.3 V common mode and fast_hot, which the pair and the compressor
* followers below its drains need to stay saturated, and by only about 80 mV
* at 0.7 V and slow_cold, where the tails have least room under vdd.
xp1 iun gp itp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 50 nA
xp2 iup gn itn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, four strips in series
* The four make 1.0 MOhm. With the wells on vdd a source sees gm + gmbs,
* 1.12 uS at typical against a gm of 0.95 uS, so (gm + gmbs) R / 2 = 0.56
* and the pair keeps the transconductance of its own-well form, 0.61 uS.
xr1 itp r1 vdd sky130_fd_pr__res_high_po w=0.35 l=250 $ 767 squares at the card's 325 ohm, 249 kOhm
xr2 r1 r2 vdd sky130_fd_pr__res_high_po w=0.35 l=250
xr3 r2 r3 vdd sky130_fd_pr__res_high_po w=0.35 l=250
xr4 r3 itn vdd sky130_fd_pr__res_high_po w=0.35 l=250

cwt itp vss 10f
cwn itn vss 10f
cwu iup vss 10f
cwv iun vss 10f
.ends gm
