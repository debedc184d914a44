* bandpass: gm, compressors, four integrators and the output expanders
* include after the cells; rows 1 and 2 take their coupling currents from the boosted root
.subckt bpf vdd vss gp gn iyp iyn irp irn preset
+ itp itn iq ig ir ibuf1 ibuf2 ibuf3 ibuf4 ip1 ip2 im2 ip3 im3 ip4 im4 id4 io

xgm vdd vss gp gn itp itn iup iun gm
xlc vdd vss iup iun vup vun vq cq iq ig ir lcomp

* rows: state, buffer bias, positive term, negative term, damping
* The rows are drawn; scripts/ldi_cells.py holds their sizes.
* Row 2 takes a23 on two terms, the damping slot wired with its inputs
* swapped, and all its terms share one gate line, so that a23 = 2 a21 is set
* by identical devices at one current density. On one term at twice the
* density, the source slope of a23 was 1.7% below that of a21, and the
* separate stacks of ip2 and im2 put about 3% sigma on the ratio; the zero of
* the output leaked both at DC. The metal links drop nothing of note.
x1 vdd vss b1 ig cq preset ibuf1 ip1 b2 vq vss vq vq vss vq vq ldi1
x2 vdd vss b2 ig cq preset ibuf2 ip2 b3 vq im2 b1 vq ip2a vq b3 ldi2
rl2a ip2 ip2a sky130_fd_pr__res_generic_m1 w=0.14 l=0.28
rl2m ip2 im2 sky130_fd_pr__res_generic_m1 w=0.14 l=0.28
x3 vdd vss b3 ig cq preset ibuf3 ip3 b4 vq im3 b2 vq vss vq vq ldi3
x4 vdd vss b4 ig cq preset ibuf4 ip4 vup vun im4 b3 vq id4 b4 vq ldi4

xo vdd vss vq b1 b3 iyp iyn irp irn io oex
.ends bpf
