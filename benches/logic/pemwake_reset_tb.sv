`timescale 1ns / 1ps

module pemwake_reset_tb;

    logic       clk = 1'b0;
    logic       tck = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] code = 8'hA5;

    logic [7:0]  q [0:3];
    logic        dclk [0:3];
    logic [14:0] t [0:3];
    logic [3:0]  b [0:3];

    // one copy in each mode, awake and in power-down, all starting from unknown flops
    pemwake_logic functional (
        .clk   (clk),
        .tm    (1'b0),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (1'b0),
        .code  (code),
        .q     (q[0]),
        .dclk  (dclk[0]),
        .t     (t[0]),
        .b     (b[0])
    );

    pemwake_logic test (
        .clk   (clk),
        .tm    (1'b1),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (1'b0),
        .code  (code),
        .q     (q[1]),
        .dclk  (dclk[1]),
        .t     (t[1]),
        .b     (b[1])
    );

    pemwake_logic functional_asleep (
        .clk   (clk),
        .tm    (1'b0),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (1'b1),
        .code  (code),
        .q     (q[2]),
        .dclk  (dclk[2]),
        .t     (t[2]),
        .b     (b[2])
    );

    pemwake_logic test_asleep (
        .clk   (clk),
        .tm    (1'b1),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (1'b1),
        .code  (code),
        .q     (q[3]),
        .dclk  (dclk[3]),
        .t     (t[3]),
        .b     (b[3])
    );

    function automatic logic [27:0] unknown(input int copy);
        logic [27:0] outputs;
        logic [27:0] mask;
        outputs = {q[copy], dclk[copy], t[copy], b[copy]};
        for (int i = 0; i < 28; i++)
            mask[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
        return mask;
    endfunction

    function automatic int count(input logic [27:0] mask);
        int total;
        total = 0;
        for (int i = 0; i < 28; i++)
            total += mask[i];
        return total;
    endfunction

    initial begin : stimulus
        logic [27:0] seen [0:3];
        int initial_count;
        int final_count;

        // clk and tck stay low through the reset
        #10.0;
        initial_count = 0;
        for (int copy = 0; copy < 4; copy++)
            initial_count += count(unknown(copy));

        rst_n = 1'b0;
        #20.0;
        for (int copy = 0; copy < 4; copy++)
            seen[copy] = unknown(copy);

        rst_n = 1'b1;
        #20.0;
        for (int copy = 0; copy < 4; copy++)
            seen[copy] |= unknown(copy);

        // one edge of each clock after the release shows any flop that reset left unknown
        #10.0 clk = 1'b1;
        tck = 1'b1;
        #10.0 clk = 1'b0;
        tck = 1'b0;
        #10.0;
        final_count = 0;
        for (int copy = 0; copy < 4; copy++) begin
            seen[copy] |= unknown(copy);
            final_count += count(seen[copy]);
            if (seen[copy] != 0)
                $display("FAIL %0t ps, copy with tm = %0d, pd = %0d: unknown output bits %b (q, dclk, t, b)",
                         $time, copy % 2, copy / 2, seen[copy]);
        end

        if (initial_count == 0)
            $fatal(1, "reset: no output was unknown before reset, so the test shows nothing");
        $display("reset: %0d unknown output bits before reset", initial_count);
        $display("reset.unknown_outputs = %0d", final_count);
        $finish;
    end

endmodule
