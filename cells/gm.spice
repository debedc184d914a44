* source-degenerated pmos pair, low-threshold devices for the 0.7 V input common mode at 1.62 V
* tails itp and itn are bias outputs, so the degeneration carries no dc
.subckt gm vdd vss gp gn itp itn iup iun

xp1 iun gp itp itp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 50 nA, own well
xp2 iup gn itn itn sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr itp itn vdd sky130_fd_pr__res_high_po w=0.35 l=240 $ about 1/gm, 700 kOhm

cwt itp vss 10f
cwn itn vss 10f
cwu iup vss 10f
cwv iun vss 10f
.ends gm
