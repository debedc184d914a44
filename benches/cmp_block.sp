cmp_block: current comparator with trim DAC, thresholds, DAC step, resolve time and supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cmp.spice
.include ../cells/tdac.spice
.temp 27
.param vdd=1.8

* supplies
* The bias sources and the logic have their own supplies, so that vsupply
* carries only the comparator, the DAC sinks and the input pin currents.
vsupply vdd 0 {vdd}
vbiassup vbias 0 {vdd}
vlogic logic 0 {vdd}
vtdac tvss 0 0
vhalf half 0 {vdd/2}

* bias from the PTAT reference
bib vbias ib i=2.5n*(temper+273.15)/300.15
bibt vbias ibtsrc i=2.5n*(temper+273.15)/300.15
vibt ibtsrc ibt 0

* input pins, 60 nA each, difference in nA as v(diff)
bip iyp 0 i=60n+0.5n*v(diff)
bin iyn 0 i=60n-0.5n*v(diff)
vdiff diff 0 dc 0 pwl(0 -10 2m 10 4m -10 6m 10 8m -10 8.1m -3 8.7m 3 9.3m -3)

* hysteresis current, 2 nA, off with cal
bih vbias ihys i=2n*v(hyson)
vhyson hyson 0 dc 1 pwl(0 1 8m 1 8.001m 0)

* digital inputs as 0/1 selects, scaled to vdd and driven through kit buffers
veqsel eqsel 0 dc 0 pwl(0 0 1 0)
vcalsel calsel 0 dc 0 pwl(0 0 8m 0 8.00002m 1)
vcode3 code3 0 dc 0 pwl(0 0 4m 0 4.00002m 1 8m 1 8.00002m 0)
beqin eqin 0 v=v(logic)*v(eqsel)
bcalin calin 0 v=v(logic)*v(calsel)
btrim3in trim3in 0 v=v(logic)*v(code3)
xbeq eqin 0 0 logic logic eq sky130_fd_sc_hd__buf_1
xbcal calin 0 0 logic logic cal sky130_fd_sc_hd__buf_1
xbt4 logic 0 0 logic logic trim4 sky130_fd_sc_hd__buf_1
xbt3 trim3in 0 0 logic logic trim3 sky130_fd_sc_hd__buf_1
xbt2 0 0 0 logic logic trim2 sky130_fd_sc_hd__buf_1
xbt1 0 0 0 logic logic trim1 sky130_fd_sc_hd__buf_1
xbt0 0 0 0 logic logic trim0 sky130_fd_sc_hd__buf_1

* blocks
xcmp iyp iyn ihys eq cmpo ib vdd vdd 0 cmp
xtdac iyp iyn trim4 trim3 trim2 trim1 trim0 cal ibt tvss tdac

* loads, wire estimates and the synchroniser input
csum xcmp.sum 0 5f
ccmpo cmpo 0 5f
xsync cmpo 0 0 logic logic sync sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* static thresholds, swept up and down at code 16, code 24 and during cal
* A ramp trips late, because the sum node has to swing from a rail with a
* fraction of a nanoampere, so the thresholds are taken from dc sweeps.
dc vdiff -10 10 0.01
meas dc up16 when v(cmpo)=v(half) rise=1
set up16 = $&up16
dc vdiff 10 -10 -0.01
meas dc down16 when v(cmpo)=v(half) fall=1
set down16 = $&down16
alter vcode3 dc=1
dc vdiff -10 10 0.01
meas dc up24 when v(cmpo)=v(half) rise=1
set up24 = $&up24
dc vdiff 10 -10 -0.01
meas dc down24 when v(cmpo)=v(half) fall=1
set down24 = $&down24
alter vcode3 dc=0
alter vhyson dc=0
alter vcalsel dc=1
dc vdiff -10 10 0.01
meas dc upcal when v(cmpo)=v(half) rise=1
set upcal = $&upcal
dc vdiff 10 -10 -0.01
meas dc downcal when v(cmpo)=v(half) fall=1
let threshold_up = $up16
let threshold_down = $down16
let offset = ($up16 + $down16) / 2
let hysteresis = ($up16 - $down16) / 2
let dac_step = (($up24 + $down24) / 2 - offset) / 8
let trip_cal = ($upcal + downcal) / 2
let half_step = trip_cal - offset
print threshold_up threshold_down offset hysteresis dac_step half_step
set tripcal = $&trip_cal
alter vcode3 dc=0
alter vhyson dc=1
alter vcalsel dc=0

* slow triangle, code 16, then code 24, then cal
save v(diff) v(cmpo) v(half) v(iyp) v(iyn) v(xcmp.sum) i(vsupply) i(vtdac) i(vibt)
tran 0.5u 9.3m 0 2u
meas tran ramp_up find v(diff) when v(cmpo)=v(half) rise=1
meas tran ramp_down find v(diff) when v(cmpo)=v(half) fall=1
meas tran isupply avg i(vsupply) from=0.2m to=0.8m
meas tran isink avg i(vtdac) from=0.2m to=0.8m
meas tran ibias avg i(vibt) from=0.2m to=0.8m
meas tran pinp min v(iyp) from=0.2m to=8m
meas tran pinn min v(iyn) from=0.2m to=8m
let supply_tdac = isink * 1e9
let supply_cmp = (-isupply - 120e-9 - isink + ibias) * 1e9
let pin_voltage = pinp
if pinn < pinp
  let pin_voltage = pinn
end
print ramp_up ramp_down supply_cmp supply_tdac pin_voltage

* resolve after equalise, 0.25 nA either side of the cal trip point
let below = $tripcal - 5
let above = $tripcal + 5
let over = $tripcal + 0.25
let under = $tripcal - 0.25
alter @vdiff[pwl] = [ 0 $&below 100u $&below 100.02u $&over 250u $&over 250.02u $&above 300u $&above 300.02u $&under 500u $&under ]
alter @vhyson[pwl] = [ 0 0 1 0 ]
alter @vcalsel[pwl] = [ 0 1 1 1 ]
alter @vcode3[pwl] = [ 0 0 1 0 ]
alter @veqsel[pwl] = [ 0 0 100u 0 100.02u 1 130.5u 1 130.52u 0 300u 0 300.02u 1 330.5u 1 330.52u 0 ]
tran 0.2u 500u 0 1u
meas tran rise_at when v(cmpo)=v(half) rise=last from=100u to=250u
meas tran fall_at when v(cmpo)=v(half) fall=last from=300u to=500u
meas tran high_level find v(cmpo) at=191.5u
meas tran low_level find v(cmpo) at=391.5u
meas tran sum_release find v(xcmp.sum) at=330.5u
meas tran sum_settled find v(xcmp.sum) at=391.5u

* A decision that the equalised state already holds counts as zero time.
let resolve_rise = (rise_at - 130.5e-6) * 1e6
let resolve_fall = (fall_at - 330.5e-6) * 1e6
if resolve_fall < 0
  let resolve_fall = 0
end
let resolve_time = resolve_rise
if resolve_fall > resolve_rise
  let resolve_time = resolve_fall
end
print resolve_rise resolve_fall resolve_time high_level low_level
.endc
.end
