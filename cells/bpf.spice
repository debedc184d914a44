* bandpass: gm, compressors, four integrators and the output expanders
* include after the cells; rows 1 and 2 take their coupling currents from the boosted root
.subckt bpf vdd vss gp gn iyp iyn irp irn preset
+ itp itn iq ig ir ibuf1 ibuf2 ibuf3 ibuf4 ip1 ip2 im2 ip3 im3 ip4 im4 id4 io

xgm vdd vss gp gn itp itn iup iun gm
xlc vdd vss iup iun vup vun vq cq iq ig ir lcomp

* rows: state, buffer bias, positive term, negative term, damping
* The rows are drawn; scripts/ldi_cells.py holds their sizes.
x1 vdd vss b1 ig cq preset ibuf1 ip1 b2 vq vss vq vq vss vq vq ldi1
x2 vdd vss b2 ig cq preset ibuf2 ip2 b3 vq im2 b1 vq vss vq vq ldi2
x3 vdd vss b3 ig cq preset ibuf3 ip3 b4 vq im3 b2 vq vss vq vq ldi3
x4 vdd vss b4 ig cq preset ibuf4 ip4 vup vun im4 b3 vq id4 b4 vq ldi4

xo vdd vss vq b1 b3 iyp iyn irp irn io oex
.ends bpf
