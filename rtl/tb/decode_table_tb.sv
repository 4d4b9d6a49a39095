// decode_table_tb: prints the truth table of the decode's logic view (rtl/nyatank_decode.sv), all 64 codes.
//
// One line a code, "TABLE <code, decimal> <76 bits>", the outputs in
// nyatank.codemap.OUTPUTS order (BON1 first .. VOFF7 last); x or z stays as
// printed. Then "END decode_table_tb". nyatank/rtl_truth.py runs and reads it.
`timescale 1ns / 1ps

module decode_table_tb;

    logic [5:0]  code;
    logic [7:1]  bon, boff, von, voff;
    logic [2:0]  lon, loff;
    logic [20:0] son, soff;

    nyatank_decode u_dec (.code(code), .bon(bon), .boff(boff), .lon(lon), .loff(loff),
                          .son(son), .soff(soff), .von(von), .voff(voff));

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

    initial begin
        for (int c = 0; c < 64; c++) begin
            code = c[5:0];
            #1 $display("TABLE %0d %b", c, outputs());
        end
        $display("END decode_table_tb");
        $finish(0);
    end

endmodule
