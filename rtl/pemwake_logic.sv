module pemwake_register (
    input  logic       clk,
    input  logic       tm,
    input  logic       tck,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [7:0] code,
    output logic [7:0] q,
    output logic       dclk
);

    logic clock;
    logic loaded;
    logic clk_gated;
    logic tck_gated;

    // clock gates: no edge reaches the flops or the driver latches in power-down
    // the kit's latch-based gate samples pd only while its clock is low, so it passes whole pulses
    sky130_fd_sc_hd__dlclkp_1 clk_gate (
        .CLK  (clk),
        .GATE (!pd),
        .GCLK (clk_gated)
    );

    sky130_fd_sc_hd__dlclkp_1 tck_gate (
        .CLK  (tck),
        .GATE (!pd),
        .GCLK (tck_gated)
    );

    // tm changes only while clk and tck are both low, so the select needs no glitch filter
    assign clock = tm ? tck_gated : clk_gated;

    // the driver latches close on this edge, so it is buffered at synthesis
    assign dclk = clock;

    // functional load, or test-mode start code then count
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            q <= 8'd0;
            loaded <= 1'b0;
        end else if (!tm) begin
            q <= code;
        end else if (!loaded) begin
            q <= code;
            loaded <= 1'b1;
        end else begin
            q <= q + 8'd1;
        end
    end

endmodule

module pemwake_decoder (
    input  logic [7:0]  q,
    input  logic        pd,
    output logic [14:0] t,
    output logic [3:0]  b
);

    // every segment to dump in power-down; the driver latches are open there because the
    // clock gate holds dclk low, so the bias can load vbp at power-on with out at zero
    always_comb begin
        for (int i = 0; i < 15; i++)
            t[i] = !pd && (q[7:4] > i);
    end

    assign b = pd ? 4'd0 : q[3:0];

endmodule

module pemwake_logic (
    input  logic        clk,
    input  logic        tm,
    input  logic        tck,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [7:0]  code,
    output logic [7:0]  q,
    output logic        dclk,
    output logic [14:0] t,
    output logic [3:0]  b
);

    pemwake_register register (
        .clk   (clk),
        .tm    (tm),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (pd),
        .code  (code),
        .q     (q),
        .dclk  (dclk)
    );

    pemwake_decoder decoder (
        .q  (q),
        .pd (pd),
        .t  (t),
        .b  (b)
    );

endmodule
