module pemwake_register (
    input  logic       clk,
    input  logic       tm,
    input  logic       tck,
    input  logic       rst_n,
    input  logic [7:0] code,
    output logic [7:0] q,
    output logic       dclk
);

    logic clock;
    logic loaded;

    // tm changes only while clk and tck are both low, so the select needs no glitch filter
    assign clock = tm ? tck : clk;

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
    output logic [14:0] t,
    output logic [3:0]  b
);

    always_comb begin
        for (int i = 0; i < 15; i++)
            t[i] = (q[7:4] > i);
    end

    assign b = q[3:0];

endmodule

module pemwake_logic (
    input  logic        clk,
    input  logic        tm,
    input  logic        tck,
    input  logic        rst_n,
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
        .code  (code),
        .q     (q),
        .dclk  (dclk)
    );

    pemwake_decoder decoder (
        .q (q),
        .t (t),
        .b (b)
    );

endmodule
