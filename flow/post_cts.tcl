# dclk leaves the tree through a port buffer that repair_design skips because it carries a clock,
# and the flow leaves a clkdlybuf4s15_1 there. It drives 19 driver latches, so give it a clkbuf_8.
set dclk_driver [get_cells -of_objects [get_pins -of_objects [get_nets dclk] -filter "direction == output"]]
replace_cell $dclk_driver sky130_fd_sc_hd__clkbuf_8
estimate_parasitics -placement
detailed_placement
