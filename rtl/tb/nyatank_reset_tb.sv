// nyatank_reset_tb: reset test of nyatank_ctrl feeding nyatank_decode: rst_n asserted mid-cycle, with no clock edge.
//
// Reads the reference map (+map=FILE, as rtl/tb/nyatank_tb.sv). The register
// starts at power-up (never reset, never clocked: code unknown). Four samples,
// each 0.7 ns after rst_n falls (or, in 2, after edges with rst_n held low):
//   1  power-up, clk idle low, load and code_in X; rst_n falls
//   2  rst_n still low, three rising edges with load = 1 and code_in = 6'd5
//   3  after a release and a load of 45: clk idle high, load = 0 and
//      code_in = 17 defined; rst_n falls
//   4  after a release and a load of 7: clk idle low, load and code_in X;
//      rst_n falls
// At each sample: every unknown (x or z) bit of code (6) and of the decode's
// 76 outputs is counted; code == 32 is one check and each output against the
// map's word 32 one check (77).
// Checks: 1 (code unknown before the first reset: the bench starts from
// power-up) + 1 (map word 32 holds code 32) + 4 * 77 + 2 (the loads of 45 and
// 7 after the releases) = 312 (nyatank/logic.py expects this).
// Prints "FAIL: ..." for the first 20 failures, then
// "RESULT nyatank_reset_tb checks N failures N unknown N" and "END nyatank_reset_tb".
`timescale 1ns / 1ps

module nyatank_reset_tb;

    logic        clk = 1'b0, rst_n = 1'b1, load = 1'bx;
    logic [5:0]  code_in = 6'bxxxxxx;
    logic [5:0]  code;
    logic [7:1]  bon, boff, von, voff;
    logic [2:0]  lon, loff;
    logic [20:0] son, soff;

    logic [81:0] map [0:63];
    string       mapfile;
    int          checks = 0, failures = 0, unknown = 0;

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

    // Count the unknown bits of code and of the outputs; check them against code 32.
    task automatic sample(input int n);
        logic [81:0] v;
        logic [75:0] want;
        v = {code, outputs()};
        for (int i = 0; i < 82; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) unknown++;
        check(code === 6'd32, $sformatf("reset sample %0d: code %b, expected 100000", n, code));
        want = map[32][75:0];
        for (int i = 75; i >= 0; i--)
            check(v[i] === want[i],
                  $sformatf("reset sample %0d: output %0d (of 76, OUTPUTS order) %b, expected %b", n, 75 - i, v[i], want[i]));
    endtask

    initial begin : run
        if (!$value$plusargs("map=%s", mapfile)) begin
            $display("FATAL: no +map=FILE");
            $finish(0);
        end
        $readmemb(mapfile, map);
        check(map[32][81:76] === 6'd32, $sformatf("map word 32 holds code %b", map[32][81:76]));

        // 1: power-up, clk idle low, load/code_in X
        #1 check($isunknown(code), $sformatf("code %b before any reset or edge (power-up)", code));
        #2.3 rst_n = 1'b0;
        #0.7 sample(1);

        // 2: reset held low through three edges with a defined load
        load = 1'b1;
        code_in = 6'd5;
        repeat (3) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #0.7 sample(2);

        // 3: release, load 45, then clk idle high with defined load/code_in
        #2 rst_n = 1'b1;
        load = 1'b1;
        code_in = 6'd45;
        #3 clk = 1'b1;
        #1 check(code === 6'd45, $sformatf("load of 45 after release: code %b", code));
        load = 1'b0;
        code_in = 6'd17;
        #3.3 rst_n = 1'b0;                  // clk high, no edge
        #0.7 sample(3);

        // 4: release, load 7, then clk idle low with load/code_in X
        #2 rst_n = 1'b1;
        clk = 1'b0;
        load = 1'b1;
        code_in = 6'd7;
        #5 clk = 1'b1;
        #1 check(code === 6'd7, $sformatf("load of 7 after release: code %b", code));
        #4 clk = 1'b0;
        load = 1'bx;
        code_in = 6'bxxxxxx;
        #3.3 rst_n = 1'b0;                  // clk low, no edge
        #0.7 sample(4);

        $display("RESULT nyatank_reset_tb checks %0d failures %0d unknown %0d", checks, failures, unknown);
        $display("END nyatank_reset_tb");
        $finish(0);
    end

endmodule
