* source-degenerated pmos pair, low-threshold devices for the 0.7 V input common mode at 1.62 V
* tails itp and itn are bias outputs, so the degeneration carries no dc
.subckt gm vdd vss gp gn itp itn iup iun

xp1 iun gp itp itp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 50 nA, own well
xp2 iup gn itn itn sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, four strips in series
* The four make 1.1 MOhm, 1/gm of one device at 50 nA (0.91 uS at typical), so gm R / 2 = 0.5.
xr1 itp r1 vdd sky130_fd_pr__res_high_po w=0.35 l=275 $ 844 squares at the card's 325 ohm, 275 kOhm
xr2 r1 r2 vdd sky130_fd_pr__res_high_po w=0.35 l=275
xr3 r2 r3 vdd sky130_fd_pr__res_high_po w=0.35 l=275
xr4 r3 itn vdd sky130_fd_pr__res_high_po w=0.35 l=275

cwt itp vss 10f
cwn itn vss 10f
cwu iup vss 10f
cwv iun vss 10f
.ends gm
