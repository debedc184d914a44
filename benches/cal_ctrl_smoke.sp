cal_ctrl smoke test, synthesised logic as transistors

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cal_ctrl.spice

.param supply=1.8
.param period={1/32768}
.param edge=20n
.param source=1k
.param load=20f
.temp 27

Vdd vdd 0 {supply}
Vss vss 0 0

* clock, enable and reset
* The clock edges carry a point every nanosecond from 5 to 19 ns on their 20 ns
* ramps, as in the whole-circuit benches (benches/tb.py): ngspice cuts its step
* after each point, and coarser steps through an edge flipped the flip-flops.
* trtol=1 as in the whole-circuit benches.
.options trtol=1
Vclk clk_drive 0 pwl(
+ 0 0 5n {0.25*supply} 6n {0.3*supply} 7n {0.35*supply}
+ 8n {0.4*supply} 9n {0.45*supply} 10n {0.5*supply} 11n {0.55*supply}
+ 12n {0.6*supply} 13n {0.65*supply} 14n {0.7*supply} 15n {0.75*supply}
+ 16n {0.8*supply} 17n {0.85*supply} 18n {0.9*supply} 19n {0.95*supply}
+ 20n {supply} {period/2} {supply} {period/2+5n} {0.75*supply} {period/2+6n} {0.7*supply}
+ {period/2+7n} {0.65*supply} {period/2+8n} {0.6*supply} {period/2+9n} {0.55*supply} {period/2+10n} {0.5*supply}
+ {period/2+11n} {0.45*supply} {period/2+12n} {0.4*supply} {period/2+13n} {0.35*supply} {period/2+14n} {0.3*supply}
+ {period/2+15n} {0.25*supply} {period/2+16n} {0.2*supply} {period/2+17n} {0.15*supply} {period/2+18n} {0.1*supply}
+ {period/2+19n} {0.05*supply} {period/2+20n} 0 {period} 0
+ r=0)
Rclk clk_drive clk {source}
Ven en_drive 0 pwl(0 0 100u 0 {100u+edge} {supply})
Ren en_drive en {source}
Vrst rst_n_drive 0 {supply}
Rrst rst_n_drive rst_n {source}

* comparator stand-in: output high while the applied code is below 21
Bcode code 0 v = 16*v(trim4)/{supply} + 8*v(trim3)/{supply} + 4*v(trim2)/{supply} + 2*v(trim1)/{supply} + v(trim0)/{supply}
Bcmpo cmpo_drive 0 v = {supply}*0.5*(1 - tanh(20*(v(code) - 20.5)))
Rcmpo cmpo_drive cmpo {source}

Xlogic vdd vss clk rst_n en cmpo cal boost eq trim4 trim3 trim2 trim1 trim0 cal_done data cal_ctrl

Ccal cal 0 {load}
Cboost boost 0 {load}
Ceq eq 0 {load}
Ctrim4 trim4 0 {load}
Ctrim3 trim3 0 {load}
Ctrim2 trim2 0 {load}
Ctrim1 trim1 0 {load}
Ctrim0 trim0 0 {load}
Cdone cal_done 0 {load}
Cdata data 0 {load}

.save v(en) v(cal) v(eq) v(cal_done) v(data) v(code) i(Vdd)
.tran 1u 2.4m

.control
set num_threads=1
run

meas tran enable_time when v(en)=0.9 rise=1
meas tran done_time when v(cal_done)=0.9 rise=1
meas tran cal_rise when v(cal)=0.9 rise=1
meas tran cal_fall when v(cal)=0.9 fall=1
meas tran eq_first when v(eq)=0.9 rise=1
meas tran eq_last when v(eq)=0.9 rise=5
meas tran code_final find v(code) at=2.3m
meas tran data_final find v(data) at=2.3m
meas tran supply_done avg i(Vdd) from=2.1m to=2.4m

let cal_time_ms = (done_time - enable_time)*1e3
let cal_cycles = (done_time - enable_time)*32768
let eq_span_cycles = (eq_last - eq_first)*32768
let final_code = code_final
let data_high = data_final/1.8
let idd_done_na = -supply_done*1e9
print cal_time_ms
print cal_cycles
print eq_span_cycles
print final_code
print data_high
print idd_done_na
rusage totcputime
.endc

.end
