yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells with extra power pins or probe shapes
set dont_use {}
foreach pattern {*lpflow* *probe* *fill* *tap* *decap* *diode*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

read_liberty -lib $lib
# the built-in frontend keeps the declared port order, which the SPICE subcircuits follow
read_verilog -sv rtl/pemwake_logic.sv
hierarchy -check -top pemwake_logic
synth -top pemwake_logic
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use

# the clock mux drives the flops and every driver latch through one buffer;
# the liberty cells carry no clock mark of their own
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
opt_clean -purge

# port-to-port wires become real buffers, sized for their loads
insbuf -buf sky130_fd_sc_hd__buf_2 A X pemwake_decoder
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean

check -assert
tee -q -o build/pemwake_logic.stat stat -liberty $lib
write_json build/pemwake_logic.json
