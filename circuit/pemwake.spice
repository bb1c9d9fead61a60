.include pemwake_core.spice

.subckt pemwake vdd vss iref pd clk tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 out pad
xregister clk tm tck rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 q0 q1 q2 q3 q4 q5 q6 q7 dclk vdd vss pemwake_register
xcore vdd vss iref pd tm dclk q0 q1 q2 q3 q4 q5 q6 q7 out pad pemwake_core
.ends pemwake
