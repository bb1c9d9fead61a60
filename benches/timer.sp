Pemwake timer: refresh tick period, first tick, width and supply current asleep and awake
.include ../circuit/pemwake_timer.spice

* supplies; the sleep buffer has its own
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vdd}
vvss vss 0 0

vsleep sleep_src 0 pwl(0 0 2u 0 2.01u {vdd})
xbuffer sleep_src 0 0 vbuf vbuf sleep sky130_fd_sc_hd__buf_2
xdut vdd vss sleep tick pemwake_timer
ctick tick 0 20f

* the counter's nodes hold only a few fC, so with the default chgtol and trtol one step can cover a whole ripple and the count goes wrong
.option reltol=1e-4 chgtol=1e-16 trtol=1

* the run covers two ticks at the longest allowed period
.tran 0.1u 4.2m 0 1u
.control
set num_threads=1
save v(tick) v(sleep) i(vvdd)
run
let half = vecmax(v(sleep))/2
meas tran sleep_rise when v(sleep)=half rise=1
meas tran tick_rise1 when v(tick)=half rise=1
meas tran tick_fall1 when v(tick)=half fall=1
meas tran tick_rise2 when v(tick)=half rise=2
meas tran idd_on avg i(vvdd) from=$&tick_rise1 to=$&tick_rise2
meas tran idd_off avg i(vvdd) from=0.2u to=1.9u
let period_us = (tick_rise2 - tick_rise1)*1e6
let first_us = (tick_rise1 - sleep_rise)*1e6
let width_us = (tick_fall1 - tick_rise1)*1e6
let idd_ua = -idd_on*1e6
let idd_off_na = -idd_off*1e9
print period_us first_us width_us idd_ua idd_off_na
.endc
.end
