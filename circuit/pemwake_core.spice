.include pemwake_wake.spice
.include pemwake_bias.spice
.include pemwake_array.spice
.include pemwake_switch.spice
.include pemwake_driver.spice
.include pemwake_load.spice
.include pemwake_mux.spice
.include ../build/pemwake_logic.spice

.subckt pemwake_core vdd vss iref pd tm dclk q0 q1 q2 q3 q4 q5 q6 q7 out pad

* thermometer decoder, kit cells
xdecoder q0 q1 q2 q3 q4 q5 q6 q7 pd d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 vdd vss pemwake_decoder

* wake controller, bias and unit array
xwake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_wake
xbias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_bias
xarray vdd vbp vbc s_t0 s_t1 s_t2 s_t3 s_t4 s_t5 s_t6 s_t7 s_t8 s_t9 s_t10 s_t11 s_t12 s_t13 s_t14 s_b3 s_b2 s_b1 s_b0 pemwake_array

* segment drivers
xdriver_t0 d_t0 dclk gout_t0 gdump_t0 vdd vss pemwake_driver
xdriver_t1 d_t1 dclk gout_t1 gdump_t1 vdd vss pemwake_driver
xdriver_t2 d_t2 dclk gout_t2 gdump_t2 vdd vss pemwake_driver
xdriver_t3 d_t3 dclk gout_t3 gdump_t3 vdd vss pemwake_driver
xdriver_t4 d_t4 dclk gout_t4 gdump_t4 vdd vss pemwake_driver
xdriver_t5 d_t5 dclk gout_t5 gdump_t5 vdd vss pemwake_driver
xdriver_t6 d_t6 dclk gout_t6 gdump_t6 vdd vss pemwake_driver
xdriver_t7 d_t7 dclk gout_t7 gdump_t7 vdd vss pemwake_driver
xdriver_t8 d_t8 dclk gout_t8 gdump_t8 vdd vss pemwake_driver
xdriver_t9 d_t9 dclk gout_t9 gdump_t9 vdd vss pemwake_driver
xdriver_t10 d_t10 dclk gout_t10 gdump_t10 vdd vss pemwake_driver
xdriver_t11 d_t11 dclk gout_t11 gdump_t11 vdd vss pemwake_driver
xdriver_t12 d_t12 dclk gout_t12 gdump_t12 vdd vss pemwake_driver
xdriver_t13 d_t13 dclk gout_t13 gdump_t13 vdd vss pemwake_driver
xdriver_t14 d_t14 dclk gout_t14 gdump_t14 vdd vss pemwake_driver
xdriver_b3 d_b3 dclk gout_b3 gdump_b3 vdd vss pemwake_driver
xdriver_b2 d_b2 dclk gout_b2 gdump_b2 vdd vss pemwake_driver
xdriver_b1 d_b1 dclk gout_b1 gdump_b1 vdd vss pemwake_driver
xdriver_b0 d_b0 dclk gout_b0 gdump_b0 vdd vss pemwake_driver

* steering switches
xswitch_t0 s_t0 out dump gout_t0 gdump_t0 vdd pemwake_switch units=16
xswitch_t1 s_t1 out dump gout_t1 gdump_t1 vdd pemwake_switch units=16
xswitch_t2 s_t2 out dump gout_t2 gdump_t2 vdd pemwake_switch units=16
xswitch_t3 s_t3 out dump gout_t3 gdump_t3 vdd pemwake_switch units=16
xswitch_t4 s_t4 out dump gout_t4 gdump_t4 vdd pemwake_switch units=16
xswitch_t5 s_t5 out dump gout_t5 gdump_t5 vdd pemwake_switch units=16
xswitch_t6 s_t6 out dump gout_t6 gdump_t6 vdd pemwake_switch units=16
xswitch_t7 s_t7 out dump gout_t7 gdump_t7 vdd pemwake_switch units=16
xswitch_t8 s_t8 out dump gout_t8 gdump_t8 vdd pemwake_switch units=16
xswitch_t9 s_t9 out dump gout_t9 gdump_t9 vdd pemwake_switch units=16
xswitch_t10 s_t10 out dump gout_t10 gdump_t10 vdd pemwake_switch units=16
xswitch_t11 s_t11 out dump gout_t11 gdump_t11 vdd pemwake_switch units=16
xswitch_t12 s_t12 out dump gout_t12 gdump_t12 vdd pemwake_switch units=16
xswitch_t13 s_t13 out dump gout_t13 gdump_t13 vdd pemwake_switch units=16
xswitch_t14 s_t14 out dump gout_t14 gdump_t14 vdd pemwake_switch units=16
xswitch_b3 s_b3 out dump gout_b3 gdump_b3 vdd pemwake_switch units=8
xswitch_b2 s_b2 out dump gout_b2 gdump_b2 vdd pemwake_switch units=4
xswitch_b1 s_b1 out dump gout_b1 gdump_b1 vdd pemwake_switch units=2
xswitch_b0 s_b0 out dump gout_b0 gdump_b0 vdd pemwake_switch units=1

* loads and test mux
xload out dump vss pemwake_load
xmux out pad tm vdd vss pemwake_mux

* est. wire loads: out and dump trunks along the switch row, dclk spine to 19 drivers
cwire_out out vss 60f
cwire_dump dump vss 60f
cwire_dclk dclk vss 40f
.ends pemwake_core
