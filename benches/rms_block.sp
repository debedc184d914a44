rms converter block: absv and rms from the 0.4-scale output copy to ihys
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/absv.spice
.include ../cells/rms.spice

.param amp=20n
.param tstep=1m tcal=13m

* supplies, one per block
vda vdda 0 {vdd}
vdr vddr 0 {vdd}

* 0.4-scale copy at rest, 20 na a side, sunk from the absv pins
iip irp 0 sin(20n {amp/2} 1k {tstep} 0)
iin irn 0 sin(20n {-amp/2} 1k {tstep} 0)

* ptat bias, sourced into the bias pins
ba1 vdda aib i=2.5n*(temper+273.15)/300.15
ba2 vdda aib2 i=2.5n*(temper+273.15)/300.15
br1 vddr rib i=2.5n*(temper+273.15)/300.15
br2 vddr rib2 i=2.5n*(temper+273.15)/300.15
br3 vddr rib3 i=2.5n*(temper+273.15)/300.15
br4 vddr rib4 i=2.5n*(temper+273.15)/300.15

* state cleared for 1.5 ms, as until calibration is done, at standard-cell levels
vdone done 0 pwl(0 {vdd} {tcal} {vdd} {tcal+20n} 0 {tcal+1.5m} 0 {tcal+1.5m+20n} {vdd})

xabs vdda 0 irp irn y1 y2 aib aib2 absv
xrms vddr 0 y1 y2 done ihys rib rib2 rib3 rib4 rms

* comparator input as load
vsense ihys load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
option reltol=1e-4 abstol=1e-15
save i(vsense) i(vda) i(vdr) v(ihys)
let k = 0.15

* floor from the zero-input stretch before the step
* the settled window ends before the clear, and the recovery is read after it
* absv supply excludes the 40 na of irp and irn that pass through its input diodes
alterparam amp=20n
reset
tran 5u 15m 0 5u
let irms = i(vsense)/k
let idda = -i(vda)
let iddr = -i(vdr)
meas tran floor avg irms from=0.3m to=1m
meas tran level avg irms from=9m to=13m
meas tran swing pp irms from=11m to=13m
meas tran ia avg idda from=9m to=13m
meas tran ir avg iddr from=9m to=13m
let target = floor + 0.9*(level - floor)
meas tran tcross when irms=target rise=1 from=1m
meas tran before avg irms from=12m to=13m
meas tran after avg irms from=14.6m to=15m
meas tran ihys_cal max i(vsense) from=13.1m to=14.4m
let sine_rms = 20e-9/sqrt(2)
let irms_fs_na = level*1e9
let ratio_fs = level/sine_rms
let ratio_net_fs = sqrt(level^2 - floor^2)/sine_rms
let ripple_fs_pct = 100*swing/level
let settle_fs_ms = (tcross - 1e-3)*1e3
let idd_absv_fs_na = (ia - 40e-9)*1e9
let idd_rms_fs_na = ir*1e9
let ihys_cal_fs_na = ihys_cal*1e9
let hold_step_fs_pct = 100*(after/before - 1)
let floor_na = floor*1e9
print floor_na
print irms_fs_na ratio_fs ratio_net_fs ripple_fs_pct settle_fs_ms idd_absv_fs_na idd_rms_fs_na ihys_cal_fs_na hold_step_fs_pct

alterparam amp=2n
reset
tran 5u 15m 0 5u
let irms = i(vsense)/k
let idda = -i(vda)
let iddr = -i(vdr)
meas tran floor avg irms from=0.3m to=1m
meas tran level avg irms from=9m to=13m
meas tran swing pp irms from=11m to=13m
meas tran ia avg idda from=9m to=13m
meas tran ir avg iddr from=9m to=13m
let target = floor + 0.9*(level - floor)
meas tran tcross when irms=target rise=1 from=1m
meas tran before avg irms from=12m to=13m
meas tran after avg irms from=14.6m to=15m
meas tran ihys_cal max i(vsense) from=13.1m to=14.4m
let sine_rms = 2e-9/sqrt(2)
let irms_m20_na = level*1e9
let ratio_m20 = level/sine_rms
let ratio_net_m20 = sqrt(level^2 - floor^2)/sine_rms
let ripple_m20_pct = 100*swing/level
let settle_m20_ms = (tcross - 1e-3)*1e3
let idd_absv_m20_na = (ia - 40e-9)*1e9
let idd_rms_m20_na = ir*1e9
let ihys_cal_m20_na = ihys_cal*1e9
let hold_step_m20_pct = 100*(after/before - 1)
print irms_m20_na ratio_m20 ratio_net_m20 ripple_m20_pct settle_m20_ms idd_absv_m20_na idd_rms_m20_na ihys_cal_m20_na hold_step_m20_pct

alterparam amp=0.2n
reset
tran 5u 15m 0 5u
let irms = i(vsense)/k
let idda = -i(vda)
let iddr = -i(vdr)
meas tran floor avg irms from=0.3m to=1m
meas tran level avg irms from=9m to=13m
meas tran swing pp irms from=11m to=13m
meas tran ia avg idda from=9m to=13m
meas tran ir avg iddr from=9m to=13m
let target = floor + 0.9*(level - floor)
meas tran tcross when irms=target rise=1 from=1m
meas tran before avg irms from=12m to=13m
meas tran after avg irms from=14.6m to=15m
meas tran ihys_cal max i(vsense) from=13.1m to=14.4m
let sine_rms = 0.2e-9/sqrt(2)
let irms_m40_na = level*1e9
let ratio_m40 = level/sine_rms
let ratio_net_m40 = sqrt(level^2 - floor^2)/sine_rms
let ripple_m40_pct = 100*swing/level
let settle_m40_ms = (tcross - 1e-3)*1e3
let idd_absv_m40_na = (ia - 40e-9)*1e9
let idd_rms_m40_na = ir*1e9
let ihys_cal_m40_na = ihys_cal*1e9
let hold_step_m40_pct = 100*(after/before - 1)
print irms_m40_na ratio_m40 ratio_net_m40 ripple_m40_pct settle_m40_ms idd_absv_m40_na idd_rms_m40_na ihys_cal_m40_na hold_step_m40_pct
.endc
.end
