* avelog top level, interconnect only
* include after the cells, bpf.spice and the synthesised cal_ctrl netlist
.subckt avelog vdd vss inp inn iref clk en rst_n data cal_done trim4 trim3 trim2 trim1 trim0

xsw vdd vss inp inn cal cal_done preset calsw
xb vdd vss iref en boost ibuf1 ibuf2 ibuf3 ibuf4 ip3 im3 ip4 im4 id4 iq ig ir io
+ icmp itdac iabs1 iabs2 irms1 irms2 irms3 irms4 ip1 ip2 im2 itp itn bias
xf vdd vss inp inn iyp iyn irp irn preset itp itn iq ig ir ibuf1 ibuf2 ibuf3 ibuf4
+ ip1 ip2 im2 ip3 im3 ip4 im4 id4 io bpf

* rms path
xa vdd vss irp irn ia1 ia2 iabs1 iabs2 absv
xr vdd vss ia1 ia2 cal_done ihys irms1 irms2 irms3 irms4 rms

* slicer and trim
xc iyp iyn ihys eq cmpo icmp en vdd vss cmp
xt iyp iyn trim4 trim3 trim2 trim1 trim0 cal itdac vss tdac

* calibration logic
xl vdd vss clk rst_n en cmpo cal boost eq trim4 trim3 trim2 trim1 trim0 cal_done data cal_ctrl
.ends avelog
