// nyatank_ctrl: the 6-bit code register that drives the nyatank VCO's CODE pins.
//
// Asynchronous active-low reset to code 32 (6'b100000, mid-band); on a rising
// clk edge the register takes code_in when load is high, else it holds.

module nyatank_ctrl (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       load,     // load strobe, sampled on the rising clk edge
    input  logic [5:0] code_in,
    output logic [5:0] code      // to the CODE pins
);

    localparam logic [5:0] CODE_RESET = 6'b100000;  // code 32, mid-band

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= CODE_RESET;
        else if (load)
            code <= code_in;
    end

endmodule
