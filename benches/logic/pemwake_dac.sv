module pemwake_dac (
    input  logic        dclk,
    input  logic [14:0] t,
    input  logic [3:0]  b,
    output real         out
);

    real weight_t [0:14];
    real weight_b [0:3];
    logic [14:0] held_t;
    logic [3:0]  held_b;
    logic        ready = 1'b0;

    // weights file
    initial begin : load
        string path;
        string name;
        int    file;
        int    count;
        real   value;

        if (!$value$plusargs("weights=%s", path))
            $fatal(1, "dac: no +weights=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dac: cannot open %s", path);

        for (int i = 0; i < 19; i++) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2)
                $fatal(1, "dac: line %0d of %s is not NAME WEIGHT", i + 1, path);
            if (name != segment_name(i))
                $fatal(1, "dac: line %0d of %s is %s, expected %s", i + 1, path, name, segment_name(i));
            if (i < 15)
                weight_t[i] = value;
            else
                weight_b[18 - i] = value;
        end
        $fclose(file);
        ready = 1'b1;
    end

    function automatic string segment_name(input int line);
        if (line < 15)
            return $sformatf("t%0d", line);
        return $sformatf("b%0d", 18 - line);
    endfunction

    // driver latches, transparent while dclk is low
    always_latch begin
        if (!dclk) begin
            held_t = t;
            held_b = b;
        end
    end

    // an unknown line makes out NaN, which fails every comparison
    always @(held_t or held_b or ready) begin : sum
        real total;
        total = 0.0;
        for (int i = 0; i < 15; i++)
            total = total + line_weight(held_t[i], weight_t[i]);
        for (int i = 0; i < 4; i++)
            total = total + line_weight(held_b[i], weight_b[i]);
        out = ready ? total : 0.0 / 0.0;
    end

    function automatic real line_weight(input logic line, input real weight);
        if (line === 1'b1)
            return weight;
        if (line === 1'b0)
            return 0.0;
        return 0.0 / 0.0;
    endfunction

endmodule
