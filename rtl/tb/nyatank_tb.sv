// nyatank_tb: self-checking bench of nyatank_ctrl feeding nyatank_decode, every code through the load strobe.
//
// Reads the reference map (+map=FILE, tests/cases/decode_map.txt: one 82-bit
// word a code, the code in bits 81:76, then the 76 outputs in
// nyatank.codemap.OUTPUTS order, BON1 in bit 75 .. VOFF7 in bit 0).
// The clock is driven by hand (10 ns period, inputs change while clk is low,
// mid-cycle). For each code c, in the order 0 63 1 62 ... 31 32 (each code
// differs from the one before it, and from the reset code before the first):
//   1  the map's word c holds code c (the map was read, in order)
//   2  load = 1, code_in = c, no clock edge: code keeps its old value
//   3  one rising edge: code == c
//   4  the decode's 76 outputs equal the map's word c, one check an output
//   5  load = 0, code_in = ~c, one rising edge: code still == c (hold)
// Before the codes: an asynchronous reset (no edge), code == 32: one check.
// Checks: 1 + 64 * (1 + 1 + 1 + 76 + 1) = 5121 (nyatank/logic.py expects this).
// Prints "FAIL: ..." for the first 20 failures, then
// "RESULT nyatank_tb checks N failures N" and "END nyatank_tb".
`timescale 1ns / 1ps

module nyatank_tb;

    logic        clk = 1'b0, rst_n = 1'b1, load = 1'b0;
    logic [5:0]  code_in = 6'd0;
    logic [5:0]  code;
    logic [7:1]  bon, boff, von, voff;
    logic [2:0]  lon, loff;
    logic [20:0] son, soff;

    logic [81:0] map [0:63];
    string       mapfile;
    int          checks = 0, failures = 0;

    nyatank_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in), .code(code));
    nyatank_decode u_dec (.code(code), .bon(bon), .boff(boff), .lon(lon), .loff(loff),
                          .son(son), .soff(soff), .von(von), .voff(voff));

    // The 76 outputs in OUTPUTS order: out[75] = BON1 .. out[0] = VOFF7.
    function automatic logic [75:0] outputs();
        logic [75:0] v;
        int i;
        i = 75;
        for (int k = 1; k <= 7; k++) v[i--] = bon[k];
        for (int k = 1; k <= 7; k++) v[i--] = boff[k];
        for (int j = 0; j <= 2; j++) v[i--] = lon[j];
        for (int j = 0; j <= 2; j++) v[i--] = loff[j];
        for (int n = 0; n <= 20; n++) v[i--] = son[n];
        for (int n = 0; n <= 20; n++) v[i--] = soff[n];
        for (int k = 1; k <= 7; k++) v[i--] = von[k];
        for (int k = 1; k <= 7; k++) v[i--] = voff[k];
        return v;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL: %s", what);
        end
    endtask

    task automatic clock_edge();       // clk is low on entry: a rising edge 5 ns on, low again 5 ns later
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    initial begin : run
        logic [75:0] got, want;
        logic [5:0]  prev;
        int c;
        if (!$value$plusargs("map=%s", mapfile)) begin
            $display("FATAL: no +map=FILE");
            $finish(0);
        end
        $readmemb(mapfile, map);

        // asynchronous reset with clk low, no edge
        #2 rst_n = 1'b0;
        #1 check(code === 6'd32, $sformatf("reset: code %b, expected 100000", code));
        #1 rst_n = 1'b1;
        #1;

        for (int n = 0; n < 64; n++) begin
            c = (n % 2 == 0) ? n / 2 : 63 - n / 2;
            check(map[c][81:76] === c[5:0], $sformatf("map word %0d holds code %b", c, map[c][81:76]));
            prev = code;
            load = 1'b1;
            code_in = c[5:0];
            #2 check(code === prev, $sformatf("code %0d taken with no clock edge (code %b)", c, code));
            #3 clk = 1'b1;                              // rising edge, load high
            #1 check(code === c[5:0], $sformatf("load of %0d: code %b", c, code));
            got = outputs();
            want = map[c][75:0];
            for (int i = 75; i >= 0; i--)
                check(got[i] === want[i],
                      $sformatf("code %0d output %0d (of 76, OUTPUTS order): %b, expected %b", c, 75 - i, got[i], want[i]));
            #4 clk = 1'b0;
            load = 1'b0;
            code_in = ~c[5:0];
            clock_edge();                         // edge with load low
            #1 check(code === c[5:0], $sformatf("hold of %0d with load low: code %b", c, code));
        end

        $display("RESULT nyatank_tb checks %0d failures %0d", checks, failures);
        $display("END nyatank_tb");
        $finish(0);
    end

endmodule
