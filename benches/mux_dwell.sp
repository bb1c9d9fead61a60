Pemwake mux dwell: pad against out after 100 us in test mode with every clock stopped
.include fixture.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* full scale of this corner, 255 units of 2.24 uA into a copy of RL
ifull vss full 571.2u
xrfull full vss vss sky130_fd_pr__res_high_po w=2.85 l=11.035

* levels at codes 255 and 224, each a kit buffer whose output pfet supplies it
* through RL, as the load resistor does in the macro
elevel255 level255 0 full 0 1
elevel224 level224 0 full 0 {224/255}
xbuffer255 vdd vss vss level255 level255 drive255 sky130_fd_sc_hd__buf_2
xbuffer224 vdd vss vss level224 level224 drive224 sky130_fd_sc_hd__buf_2
xrl255 drive255 out255 vss sky130_fd_pr__res_high_po w=2.85 l=11.035
xrl224 drive224 out224 vss sky130_fd_pr__res_high_po w=2.85 l=11.035

* tm rises at 1 us through a kit buffer
vtm_src tm_src 0 pwl(0 0 1u 0 1.0001u {vdd})
xtmbuf tm_src vss vss vdd vdd tm sky130_fd_sc_hd__buf_2

xmux255 out255 pad255 tm vdd vss pemwake_mux
xmux224 out224 pad224 tm vdd vss pemwake_mux
xload255 out255 pad255 vss bench_load
xload224 out224 pad224 vss bench_load

* the pad settles within 1 us of tm; the 100 us pause runs from 2 us, and only the
* mux's own ring switches, so the step may grow to 5 ns between its edges
.tran 10n 102u 0 5n
.control
save v(full) v(out255) v(pad255) v(out224) v(pad224)
run
meas tran full_v avg v(full) from=101u to=102u
meas tran out255_v avg v(out255) from=101u to=102u
meas tran pad255_v avg v(pad255) from=101u to=102u
meas tran out224_v avg v(out224) from=101u to=102u
meas tran pad224_v avg v(pad224) from=101u to=102u
meas tran pad255_pp pp v(pad255) from=101u to=102u
meas tran out255_pp pp v(out255) from=101u to=102u
meas tran pad224_pp pp v(pad224) from=101u to=102u
meas tran out224_pp pp v(out224) from=101u to=102u
meas tran early255_v avg v(pad255) from=2.5u to=3u

let lsb = full_v/255
let error_255_lsb = abs(pad255_v - out255_v)/lsb
let error_224_lsb = abs(pad224_v - out224_v)/lsb
let error_lsb = error_255_lsb
if error_224_lsb > error_lsb
  let error_lsb = error_224_lsb
end
* a tester reads the mean of pad over the window, so the ripple is kept apart
let pad_ripple_lsb = pad255_pp/lsb
if pad224_pp > pad255_pp
  let pad_ripple_lsb = pad224_pp/lsb
end
let out_ripple_lsb = out255_pp/lsb
if out224_pp > out255_pp
  let out_ripple_lsb = out224_pp/lsb
end
let drift_lsb = abs(pad255_v - early255_v)/lsb
let load_shift_lsb = abs(full_v - out255_v)/lsb
let full_scale_v = full_v
print error_lsb error_255_lsb error_224_lsb pad_ripple_lsb out_ripple_lsb drift_lsb load_shift_lsb full_scale_v
.endc
.end
