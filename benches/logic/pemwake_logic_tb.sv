`timescale 1ns / 1ps

module pemwake_logic_tb;

    localparam real TOLERANCE = 1.0e-6;
    localparam logic [7:0] START = 8'd200;
    localparam logic [7:0] RESTART = 8'd77;

    logic        clk = 1'b0;
    logic        tm = 1'b0;
    logic        tck = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic [7:0]  code = 8'hA5;
    logic [7:0]  q;
    logic        dclk;
    logic [14:0] t;
    logic [3:0]  b;
    real         out;

    int failures = 0;
    int checks = 0;
    bit clk_free = 1'b0;

    pemwake_logic dut (
        .clk   (clk),
        .tm    (tm),
        .tck   (tck),
        .rst_n (rst_n),
        .pd    (pd),
        .code  (code),
        .q     (q),
        .dclk  (dclk),
        .t     (t),
        .b     (b)
    );

    pemwake_dac dac (
        .dclk (dclk),
        .t    (t),
        .b    (b),
        .out  (out)
    );

    // clk runs during test mode too, to show that the mux ignores it
    always begin
        wait (clk_free);
        #7.0 clk = 1'b1;
        #12.5 clk = 1'b0;
        #5.5;
    end

    function automatic real expected_out(input logic [7:0] value);
        real total;
        total = 0.0;
        for (int i = 0; i < 15; i++)
            if (value[7:4] > i)
                total = total + dac.weight_t[i];
        for (int i = 0; i < 4; i++)
            if (value[i])
                total = total + dac.weight_b[i];
        return total;
    endfunction

    task automatic check_q(input logic [7:0] value, input string step);
        checks++;
        if (q !== value) begin
            failures++;
            $display("FAIL %0t ps, %s: code %0d, q = %0d, expected %0d", $time, step, value, q, value);
        end
    endtask

    task automatic check_out(input logic [7:0] value, input string step);
        real expected;
        expected = expected_out(value);
        checks++;
        if (!(out - expected < TOLERANCE && expected - out < TOLERANCE)) begin
            failures++;
            $display("FAIL %0t ps, %s: code %0d, out = %.4f LSB, expected %.4f LSB", $time, step, value, out, expected);
        end
    endtask

    // one functional update: code set while clk is low and changed again after the edge
    task automatic clk_cycle(input logic [7:0] value, input string step);
        code = value;
        #4.0 clk = 1'b1;
        #1.0 check_q(value, step);
        code = ~value;
        #11.5 clk = 1'b0;
        #1.0 check_out(value, step);
        #7.5;
    endtask

    // a whole clk cycle in power-down: the gate holds the edge back, so q keeps its code, and
    // every segment is steered to dump
    task automatic clk_cycle_asleep(input logic [7:0] value, input logic [7:0] held, input string step);
        code = value;
        #4.0 clk = 1'b1;
        #1.0 check_q(held, step);
        check_out(8'd0, step);
        #11.5 clk = 1'b0;
        #1.0 check_out(8'd0, step);
        #7.5;
    endtask

    // one tester step: q moves on the rising edge of tck, out on its falling edge
    task automatic tck_cycle(input logic [7:0] value, input string step);
        #10.0 tck = 1'b1;
        #1.0 check_q(value, step);
        #249.0 tck = 1'b0;
        #1.0 check_out(value, step);
        #239.0;
    endtask

    // both clocks low before tm moves
    task automatic set_mode(input logic mode);
        clk_free = 1'b0;
        wait (!clk);
        #30.0;
        if (clk !== 1'b0 || tck !== 1'b0)
            $fatal(1, "tb: clocks not low at a mode change");
        tm = mode;
        #30.0;
    endtask

    initial begin : stimulus
        logic [7:0] expected;
        logic [7:0] last;
        int seed;

        seed = 1;

        // reset with both clocks stopped
        #5.0 rst_n = 1'b0;
        #20.0 check_q(8'd0, "reset");
        check_out(8'd0, "reset");
        rst_n = 1'b1;
        #20.0 check_q(8'd0, "reset released");

        // functional updates across every thermometer boundary, rising then falling
        for (int k = 1; k < 16; k++) begin
            clk_cycle(8'(16 * k - 1), "clk boundary up");
            clk_cycle(8'(16 * k), "clk boundary up");
        end
        clk_cycle(8'd255, "clk full scale");
        for (int k = 15; k > 0; k--) begin
            clk_cycle(8'(16 * k), "clk boundary down");
            clk_cycle(8'(16 * k - 1), "clk boundary down");
        end
        clk_cycle(8'd0, "clk zero");
        clk_cycle(8'd255, "clk zero to full scale");
        clk_cycle(8'd0, "clk full scale to zero");
        for (int n = 0; n < 32; n++)
            clk_cycle(8'($urandom(seed)), "clk random");
        last = 8'd0;
        clk_cycle(last, "clk before test mode");

        // test mode: tm alone moves nothing
        code = START;
        set_mode(1'b1);
        check_q(last, "tm raised");
        check_out(last, "tm raised");

        // start code, then every code through the wrap back to the start code
        clk_free = 1'b1;
        expected = START;
        tck_cycle(expected, "tck start code");
        for (int n = 0; n < 256; n++) begin
            code = 8'($urandom(seed));
            expected = expected + 8'd1;
            tck_cycle(expected, "tck count");
        end
        if (expected !== START)
            $fatal(1, "tb: the count did not return to the start code");

        // reset in the middle of the count, tck low
        for (int n = 0; n < 3; n++) begin
            expected = expected + 8'd1;
            tck_cycle(expected, "tck count");
        end
        #100.0 rst_n = 1'b0;
        #1.0 check_q(8'd0, "reset in test mode, tck low");
        check_out(8'd0, "reset in test mode, tck low");
        #100.0 rst_n = 1'b1;
        code = RESTART;
        #100.0 check_q(8'd0, "reset released in test mode");
        expected = RESTART;
        tck_cycle(expected, "tck start code after reset");
        for (int n = 0; n < 3; n++) begin
            code = 8'($urandom(seed));
            expected = expected + 8'd1;
            tck_cycle(expected, "tck count after reset");
        end

        // reset with tck high: q clears at once, out when the latches open
        code = START;
        #10.0 tck = 1'b1;
        #100.0 rst_n = 1'b0;
        #1.0 check_q(8'd0, "reset in test mode, tck high");
        check_out(expected, "reset in test mode, tck high");
        #100.0 rst_n = 1'b1;
        #49.0 tck = 1'b0;
        #1.0 check_out(8'd0, "reset in test mode, tck high");
        #239.0;
        expected = START;
        tck_cycle(expected, "tck start code after reset");
        expected = expected + 8'd1;
        tck_cycle(expected, "tck count after reset");

        // back to functional mode
        set_mode(1'b0);
        check_q(expected, "tm lowered");
        check_out(expected, "tm lowered");
        clk_cycle(8'd127, "clk after test mode");
        clk_cycle(8'd128, "clk after test mode");
        last = 8'd128;

        // test mode again without reset: the count goes on from q
        code = START;
        set_mode(1'b1);
        expected = last + 8'd1;
        tck_cycle(expected, "tck count without reset");
        expected = expected + 8'd1;
        tck_cycle(expected, "tck count without reset");
        set_mode(1'b0);

        // power-down: codes clocked while pd is high are dropped, q keeps its code and out
        // returns to it when pd falls
        clk_cycle(8'd99, "clk before power-down");
        pd = 1'b1;
        #1.0 check_out(8'd0, "pd raised");
        #4.0;
        for (int n = 0; n < 4; n++)
            clk_cycle_asleep(8'($urandom(seed)), 8'd99, "clk in power-down");
        pd = 1'b0;
        #1.0 check_q(8'd99, "pd lowered");
        check_out(8'd99, "pd lowered");
        #4.0;
        clk_cycle(8'd200, "clk after power-down");

        // pd rising in the high phase lets that pulse finish, so its code is registered, and
        // out goes to zero when the latches open again
        code = 8'd31;
        #4.0 clk = 1'b1;
        #1.0 check_q(8'd31, "pd rising with clk high");
        #3.0 pd = 1'b1;
        #1.0 check_out(8'd200, "pd rising with clk high");
        #7.5 clk = 1'b0;
        #1.0 check_out(8'd0, "pd rising with clk high");
        #7.5;
        clk_cycle_asleep(8'd32, 8'd31, "clk after pd rose with clk high");

        // pd falling in the high phase passes no partial pulse; out returns to q at once and the
        // next whole pulse loads
        code = 8'd64;
        #4.0 clk = 1'b1;
        #3.0 pd = 1'b0;
        #1.0 check_q(8'd31, "pd falling with clk high");
        check_out(8'd31, "pd falling with clk high");
        #7.5 clk = 1'b0;
        #1.0 check_out(8'd31, "pd falling with clk high");
        #7.5;
        clk_cycle(8'd64, "clk after pd fell with clk high");

        // reset clears q in power-down as well
        pd = 1'b1;
        #5.0 rst_n = 1'b0;
        #1.0 check_q(8'd0, "reset in power-down");
        check_out(8'd0, "reset in power-down");
        #20.0 rst_n = 1'b1;
        #5.0 pd = 1'b0;
        #5.0;

        // tck in power-down: no start code and no count
        code = START;
        set_mode(1'b1);
        pd = 1'b1;
        #5.0;
        for (int n = 0; n < 3; n++) begin
            #10.0 tck = 1'b1;
            #1.0 check_q(8'd0, "tck in power-down");
            #249.0 tck = 1'b0;
            #1.0 check_out(8'd0, "tck in power-down");
            #239.0;
        end
        pd = 1'b0;
        #5.0;
        expected = START;
        tck_cycle(expected, "tck start code after power-down");
        expected = expected + 8'd1;
        tck_cycle(expected, "tck count after power-down");
        set_mode(1'b0);

        // reset in the middle of functional updates, clk low
        clk_cycle(8'd143, "clk before reset");
        clk_cycle(8'd144, "clk before reset");
        rst_n = 1'b0;
        #1.0 check_q(8'd0, "reset in functional mode");
        check_out(8'd0, "reset in functional mode");
        #20.0 rst_n = 1'b1;
        #20.0 check_q(8'd0, "reset released in functional mode");
        clk_cycle(8'd15, "clk after reset");
        clk_cycle(8'd16, "clk after reset");

        $display("sequencer: %0d checks", checks);
        $display("sequencer.failures = %0d", failures);
        $finish;
    end

endmodule
