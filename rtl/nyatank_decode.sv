// nyatank_decode: the logic view of the VCO's on-chip code decode (spice/decode.spice), gate for gate.
//
// CODE = B*8 + x, B = code[5:3] (band), x = code[2:0]. Equations (nyatank/codemap.py):
//   T_k    = (B >= k)                 k = 1..7 (thermometer)
//   BON_k  = ~T_k,  BOFF_k = T_k      band unit k in when T_k = 0
//   LON_j  = ~x_j,  LOFF_j = x_j      j = 0..2, base LSB unit j
//   SON_kj = ~(T_k | x_j),  SOFF_kj = ~SON_kj   gain-interval slice (k, j)
//   VON_k  = BON_k, VOFF_k = BOFF_k   varactor unit k
// Each assign below is one cell of the transistor netlist (its instance name in
// the comment). The off-bias outputs (BOFF, LOFF, SOFF) swing to VOB there; in
// this view a 1 is a 1.
// Bit order: bon[k] = BON_k (k = 1..7), likewise boff, von, voff; lon[j] = LON_j,
// loff[j] = LOFF_j (j = 0..2); son and soff are flat, bit 3*(k-1) + j = SON_kj
// (son[0] = SON10, son[2] = SON12, son[3] = SON20, ..., son[20] = SON72).

module nyatank_decode (
    input  logic [5:0]  code,
    output logic [7:1]  bon,
    output logic [7:1]  boff,
    output logic [2:0]  lon,
    output logic [2:0]  loff,
    output logic [20:0] son,    // bit 3*(k-1)+j = SON_kj
    output logic [20:0] soff,   // bit 3*(k-1)+j = SOFF_kj
    output logic [7:1]  von,
    output logic [7:1]  voff
);

    logic b0, b1, b2;           // band B = {b2, b1, b0}
    logic [2:0] x;              // LSBs
    logic [7:1] nb;             // nb_k = ~T_k, the thermometer gates' outputs
    logic [7:1] t;              // T_k

    assign {b2, b1, b0} = code[5:3];
    assign x            = code[2:0];

    // --- thermometer: one gate a band gives nb_k = ~T_k
    assign nb[1] = ~(b0 | b1 | b2);         // xt1 nor3:  T1 = b2|b1|b0
    assign nb[2] = ~(b1 | b2);              // xt2 nor2:  T2 = b2|b1
    assign nb[3] = ~(b2 | (b1 & b0));       // xt3 a21oi: T3 = b2|(b1&b0)
    assign nb[4] = ~b2;                     // xt4 inv:   T4 = b2
    assign nb[5] = ~(b2 & (b1 | b0));       // xt5 o21ai: T5 = b2&(b1|b0)
    assign nb[6] = ~(b2 & b1);              // xt6 nand2: T6 = b2&b1
    assign nb[7] = ~(b2 & b1 & b0);         // xt7 nand3: T7 = b2&b1&b0

    // --- T_k: an inverter a band (xf1..xf7)
    assign t = ~nb;

    // --- band units: BOFF_k from nb_k (xb1..xb7, on VOB), BON_k from T_k (xn1..xn7)
    assign boff = ~nb;
    assign bon  = ~t;

    // --- varactor controls: VOFF_k from nb_k (xvf1..xvf7), VON_k from T_k (xvn1..xvn7)
    assign voff = ~nb;
    assign von  = ~t;

    // --- base LSB units: LON_j = ~x_j (xl0..xl2), LOFF_j from LON_j (xlf0..xlf2, on VOB)
    assign lon  = ~x;
    assign loff = ~lon;

    // --- gain-interval slices: SON_kj = NOR(x_j, T_k) (xs<k><j>), SOFF_kj = ~SON_kj (xso<k><j>, on VOB)
    genvar k, j;
    generate
        for (k = 1; k <= 7; k++) begin : g_band
            for (j = 0; j <= 2; j++) begin : g_lsb
                assign son[3*(k-1) + j]  = ~(x[j] | t[k]);
                assign soff[3*(k-1) + j] = ~son[3*(k-1) + j];
            end
        end
    endgenerate

endmodule
