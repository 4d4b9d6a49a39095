// nyatank_search: the band-select search that picks the VCO code whose curve at VHOLD lies nearest the target.
//
// It drives nyatank_ctrl (the code register, instantiated here: its load strobe
// and code_in; reset to code 32), so `code` is the register's output, the CODE
// pins. Architecture section 7 and design review B1 to B4 give the plan.
//
// Ports
//   clk     REFCLK, F_REF_HZ (20 to 52 MHz); every port but ck4 is synchronous to it
//   rst_n   asynchronous, active low: code 32, cal, hold, done and error low
//   en      search enable (tie to the VCO's EN): low holds the search idle, start
//           ignored, cal, hold, done and error low; the code register keeps its code
//   start   a search begins on each rising edge of start (sampled on clk), target
//           taken at that edge; a rising edge during a search restarts it from the top
//   target  the tank frequency wanted, unsigned, in units of 62.5 kHz
//           (target = f_tank / 62.5 kHz = f_tank in MHz x 16; 2.4 GHz is 38400)
//   ck4     CK4 from the tap, f_tank / 4 (up to 800 MHz); unrelated to clk
//   code    the code register's output (6 bits, 0 the lowest frequency)
//   cal     high from start to the end of the search: turns the tap on (CK4 runs)
//   hold    high from start to the end of the search: the synthesizer holds VTUNE
//           at VHOLD meanwhile and closes its loop when it falls
//   done    high from the end of a good search to the next start (or en low)
//   error   high after a window whose count was under half its scaled target
//           (no CK4: EN low, tap off, no oscillation); done stays low then
//
// The search. Binary search over the six bits, MSB first, in coarse windows
// (>= COARSE_NS): trial code = bits kept so far | the next bit; the bit stays
// where the trial's frequency is at or under the target. Then a closing walk
// in fine windows (>= FINE_NS, at most MAX_FINE): it re-measures the result,
// steps to the neighbour on the target's side while that neighbour is nearer,
// and ends on the nearest code measured; never past 0 or 63 (no wrap).
// Before each window the bank settles SETTLE_NS (START_NS before the first),
// counted in clk cycles, rounded up. Each trial is SETTLE + WINDOW + FLUSH +
// one DECIDE cycle. Window lengths are set in time, so a window holds
// N = ceil(T * F_REF_HZ) cycles and the scaled target below uses that N: a count
// means the same frequency at any reference.
//
// Compare. A window of N clk cycles counts K CK4 edges, K = f_tank N / (4 F_REF_HZ)
// (to one count). With target T in 62.5 kHz units, K is compared with
// T * 15625 * N / F_REF_HZ by cross-multiplying: m = K * A, t = T * B, with
// A = F_REF_HZ / g and B = 15625 N / g (g their greatest common divisor, one pair
// for the coarse and one for the fine window); e = m - t is the error in the
// window's units (at 40 MHz, coarse: A = 160, B = 1, 10 MHz a count).
//
// Times (cycles: SETTLE, coarse window, fine window, FLUSH): at 20 MHz 1, 8, 64, 1;
// at 40 MHz 2, 16, 128, 2; at 52 MHz 3, 21, 167, 2. With three fine windows the
// longest search is 267 cycles at 20 MHz (13.35 us), 525 at 40 MHz (13.13 us),
// 681 at 52 MHz (13.10 us); a fourth would add 67, 133 and 173 cycles (16.7 us at
// 20 MHz, over the 16 us row), hence MAX_FINE = 3 (the binary search ends within
// one code of the crossing when each step exceeds a coarse count, so two steps
// of the walk reach the nearest code; the bench counts the searches that do not).
//
// Clock crossings. The count is made in the ck4 domain and read in the clk domain
// only once it has stopped:
//   gate_q (clk) -> two ck4 flops (s1, s2): counting is enabled by the synchronised
//     gate, so the ck4 domain starts and stops 2 to 3 CK4 cycles after each edge
//     of gate_q (the same delay at both ends, to one count).
//   clr_q (clk) -> the asynchronous clear of every ck4 flop: high from the load of
//     each trial code through its settle, low through window, flush and decide.
//     With no CK4 the count therefore reads 0, never the last window's, and the
//     error check fires. At its release s2 is 0 and no counter flop's D differs
//     from its Q, so the release cannot upset the count.
//   count (ck4) -> cnt_q (clk), taken FLUSH_NS after gate_q falls: the counter
//     stops within 3 (synchroniser) + 5 (carry pipeline) CK4 cycles, 14.5 ns at
//     550 MHz (a 2.2 GHz tank, the lowest code at slow), so it has been still for
//     more than 15 ns when it is taken: static data, no metastability.
// The counter closes timing at 800 MHz at the slow corner with the 5 % derate
// because no ck4 path holds more than two gates between flops: bit 0 is a
// toggle prescaler (q0 ^ s2), and the rest count in 2-bit groups whose carries
// are registered (a group's low bit one XOR deep, its high bit an AND2 and an
// XOR, its carry one AND3), so a carry ripples one group a CK4 cycle; the count
// is exact once the pipeline has emptied, which FLUSH allows for (routed:
// 0.377 ns of setup slack at slow on a 1.25 ns period, flow/run.sh). 12 bits hold 4095 counts: a fine window
// of 3.21 us overflows only above 1.27 GHz of CK4 (a 5.1 GHz tank).

module nyatank_search #(
    parameter int unsigned F_REF_HZ  = 52_000_000,  // REFCLK; the flow times 52 MHz, the fastest
    parameter int unsigned COARSE_NS = 400,         // coarse window, >= 0.4 us: 10 MHz a count (B1)
    parameter int unsigned FINE_NS   = 3200,        // fine window, >= 3.2 us: 1.25 MHz a count (B2)
    parameter int unsigned SETTLE_NS = 50,          // bank settling after each trial code (5 tau of 7.9 ns, VOB 21 ns)
    parameter int unsigned START_NS  = 50,          // wait after start before the first window (>= SETTLE_NS): the tap's start, VTUNE to VHOLD
    parameter int unsigned FLUSH_NS  = 30,          // from the end of a window to reading its count (see above)
    parameter int unsigned MAX_FINE  = 3            // fine windows in the closing walk, the re-measure included (1 to 4)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic [15:0] target,
    input  logic        ck4,
    output logic [5:0]  code,
    output logic        cal,
    output logic        hold,
    output logic        done,
    output logic        error
);

    // ---------------------------------------------------------------- constants
    function automatic longint unsigned cycles(input longint unsigned ns);
        return (ns * F_REF_HZ + 64'd999_999_999) / 64'd1_000_000_000;    // ceil(ns * f / 1e9)
    endfunction

    function automatic longint unsigned gcd(input longint unsigned a, input longint unsigned b);
        longint unsigned x, y, r;
        x = a;
        y = b;
        while (y != 0) begin
            r = x % y;
            x = y;
            y = r;
        end
        return x;
    endfunction

    function automatic int unsigned bits(input longint unsigned v);    // bits to hold 0..v
        int unsigned n;
        n = 1;
        while ((v >> n) != 0) n++;
        return n;
    endfunction

    localparam longint unsigned N_C = cycles(COARSE_NS);
    localparam longint unsigned N_F = cycles(FINE_NS);
    localparam longint unsigned N_S = cycles(SETTLE_NS);
    localparam longint unsigned N_0 = (cycles(START_NS) > N_S) ? cycles(START_NS) : N_S;
    localparam longint unsigned N_X = cycles(FLUSH_NS);

    localparam longint unsigned G_C = gcd(F_REF_HZ, 15625 * N_C);
    localparam longint unsigned G_F = gcd(F_REF_HZ, 15625 * N_F);
    localparam longint unsigned A_C = F_REF_HZ / G_C, B_C = 15625 * N_C / G_C;
    localparam longint unsigned A_F = F_REF_HZ / G_F, B_F = 15625 * N_F / G_F;

    localparam int CW = 12;                                    // count bits
    localparam longint unsigned A_MAX = (A_C > A_F) ? A_C : A_F;
    localparam longint unsigned B_MAX = (B_C > B_F) ? B_C : B_F;
    localparam int WM = CW + bits(A_MAX);                       // bits of m = K * A
    localparam int WT = 16 + bits(B_MAX);                       // bits of t = T * B
    localparam int W  = ((WM > WT) ? WM : WT) + 2;              // signed error, and 2m
    localparam int TW = bits(N_F > N_0 ? N_F : N_0);            // state timer

    function automatic logic [CW-1:0] interleave(input logic [CW/2-1:0] even, input logic [CW/2-1:0] odd);
        for (int g = 0; g < CW / 2; g++) begin
            interleave[2*g]   = even[g];
            interleave[2*g+1] = odd[g];
        end
    endfunction

    localparam logic [5:0] CODE_TOP = 6'd32;                    // the first trial: MSB alone

    // ---------------------------------------------------------------- clk domain
    typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, FLUSH, DECIDE} state_t;

    state_t          state, state_n;
    logic [TW-1:0]   timer, timer_n;
    logic [2:0]      bitpos, bitpos_n;     // the bit under trial in the binary search
    logic            fine, fine_n;         // closing walk (fine windows)
    logic [2:0]      nfine, nfine_n;       // fine windows read so far
    logic            up, up_n;             // walk direction: to higher codes
    logic [5:0]      best, best_n;         // nearest code measured in the walk
    logic [W-1:0]    ebest, ebest_n;       // the magnitude of its error
    logic [15:0]     target_q, target_n;
    logic [CW-1:0]   cnt_q;                // the count, read from the ck4 domain
    logic            busy_n, done_n, error_n;
    logic            start_d;
    logic            load;                 // to the code register
    logic [5:0]      code_in;
    logic            gate_q, clr_q;
    logic [CW/2-1:0] qe, qo;               // ck4 domain: the count's even and odd bits (below)

    nyatank_ctrl u_reg (.clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in), .code(code));

    // error of the count just read, in the window's units
    logic [W-1:0]        m, t;
    logic signed [W-1:0] e;
    logic                low, nearer, same_side, edge_next;
    logic [W-1:0]        mag_e;
    logic [5:0]          kept, next_code;

    logic e_neg;
    assign m         = fine ? W'(cnt_q) * W'(A_F) : W'(cnt_q) * W'(A_C);
    assign t         = fine ? W'(target_q) * W'(B_F) : W'(target_q) * W'(B_C);
    assign e         = $signed(m) - $signed(t);
    assign e_neg     = e[W-1];
    assign low       = (m << 1) < t;                              // under half the scaled target
    assign mag_e     = e_neg ? W'(-e) : W'(e);
    assign nearer    = mag_e < ebest;
    assign same_side = up ? e_neg : (e != 0 && !e_neg);           // still short of the target in the walk's direction
    assign edge_next = up ? (code == 6'd63) : (code == 6'd0);
    assign kept      = (e_neg || e == 0) ? code : (code & ~(6'd1 << bitpos));   // f <= target: the bit stays
    assign next_code = up ? code + 6'd1 : code - 6'd1;            // used only when !edge_next

    wire go = en && start && !start_d;                    // a search begins (or restarts)

    always_comb begin
        state_n  = state;
        timer_n  = (timer != 0) ? timer - 1'b1 : timer;
        bitpos_n = bitpos;
        fine_n   = fine;
        nfine_n  = nfine;
        up_n     = up;
        best_n   = best;
        ebest_n  = ebest;
        target_n = target_q;
        busy_n   = cal;
        done_n   = done;
        error_n  = error;
        load     = 1'b0;
        code_in  = code;

        if (!en) begin
            state_n = IDLE;
            busy_n  = 1'b0;
            done_n  = 1'b0;
            error_n = 1'b0;
        end else if (go) begin
            state_n  = SETTLE;
            timer_n  = TW'(N_0 - 1);
            bitpos_n = 3'd5;
            fine_n   = 1'b0;
            nfine_n  = 3'd0;
            target_n = target;
            busy_n   = 1'b1;
            done_n   = 1'b0;
            error_n  = 1'b0;
            load     = 1'b1;
            code_in  = CODE_TOP;
        end else begin
            case (state)
                IDLE: ;
                SETTLE: if (timer == 0) begin
                    state_n = WINDOW;
                    timer_n = fine ? TW'(N_F - 1) : TW'(N_C - 1);
                end
                WINDOW: if (timer == 0) begin
                    state_n = FLUSH;
                    timer_n = TW'(N_X - 1);
                end
                FLUSH: if (timer == 0) state_n = DECIDE;      // cnt_q takes the count at this edge
                DECIDE: begin
                    state_n = SETTLE;                         // the usual next step: a new trial
                    timer_n = TW'(N_S - 1);
                    load    = 1'b1;
                    if (low) begin                            // no CK4 or far too slow: stop (B4)
                        state_n = IDLE;
                        load    = 1'b0;
                        busy_n  = 1'b0;
                        error_n = 1'b1;
                    end else if (!fine) begin                 // binary search
                        if (bitpos != 0) begin
                            code_in  = kept | (6'd1 << (bitpos - 1'b1));
                            bitpos_n = bitpos - 1'b1;
                        end else begin                        // result: re-measure it in a fine window
                            code_in = kept;
                            fine_n  = 1'b1;
                        end
                    end else begin                            // closing walk
                        nfine_n = nfine + 1'b1;
                        if (nfine == 0) begin                 // the re-measure
                            best_n  = code;
                            ebest_n = mag_e;
                            up_n    = e_neg;
                            if (e == 0 || (e_neg ? code == 6'd63 : code == 6'd0) || MAX_FINE < 2) begin
                                state_n = IDLE;               // already there, or no neighbour on that side
                                load    = 1'b0;
                                busy_n  = 1'b0;
                                done_n  = 1'b1;
                            end else
                                code_in = e_neg ? code + 6'd1 : code - 6'd1;
                        end else if (nearer) begin            // the neighbour is nearer: step to it
                            best_n  = code;
                            ebest_n = mag_e;
                            if (same_side && !edge_next && nfine + 1 < MAX_FINE)
                                code_in = next_code;
                            else begin
                                state_n = IDLE;
                                load    = 1'b0;
                                busy_n  = 1'b0;
                                done_n  = 1'b1;
                            end
                        end else begin                        // not nearer: back to the best, end
                            state_n = IDLE;
                            code_in = best;
                            busy_n  = 1'b0;
                            done_n  = 1'b1;
                        end
                    end
                end
                default: state_n = IDLE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            timer    <= '0;
            bitpos   <= 3'd5;
            fine     <= 1'b0;
            nfine    <= 3'd0;
            up       <= 1'b0;
            best     <= CODE_TOP;
            ebest    <= '0;
            target_q <= '0;
            cnt_q    <= '0;
            cal      <= 1'b0;
            done     <= 1'b0;
            error    <= 1'b0;
            start_d  <= 1'b0;
            gate_q   <= 1'b0;
            clr_q    <= 1'b1;
        end else begin
            state    <= state_n;
            timer    <= timer_n;
            bitpos   <= bitpos_n;
            fine     <= fine_n;
            nfine    <= nfine_n;
            up       <= up_n;
            best     <= best_n;
            ebest    <= ebest_n;
            target_q <= target_n;
            if (state == FLUSH && timer == 0)
                cnt_q <= interleave(qe, qo);                  // still for > 15 ns (see the header)
            cal      <= busy_n;
            done     <= done_n;
            error    <= error_n;
            start_d  <= start;
            gate_q   <= (state_n == WINDOW);
            clr_q    <= !(state_n == WINDOW || state_n == FLUSH || state_n == DECIDE);
        end
    end

    assign hold = cal;

    // ---------------------------------------------------------------- ck4 domain
    // One register of the ck4 domain, k4 = {c, qo, qe, s2, s1}:
    //   s1, s2   gate_q synchronised to ck4
    //   qe[g]    count bit 2g (qe[0] the toggle prescaler), qo[g] count bit 2g+1 (group g)
    //   c[g]     the registered carry out of group g (the last one unused)
    localparam int KW = 2 + 3 * (CW / 2);
    logic [KW-1:0]   k4;
    logic            s1, s2;
    logic [CW/2-1:0] c, cin;               // cin: carry into each group, s2 then the group below's

    assign s1  = k4[0];
    assign s2  = k4[1];
    assign qe  = k4[2 +: CW/2];
    assign qo  = k4[2 + CW/2 +: CW/2];
    assign c   = k4[2 + CW +: CW/2];
    assign cin = {c[CW/2-2:0], s2};

    always_ff @(posedge ck4 or posedge clr_q) begin
        if (clr_q)
            k4 <= '0;
        else
            k4 <= {cin & qe & qo,          // c:  one AND3 a group
                   qo ^ (cin & qe),        // qo: one AND2 + XOR a bit
                   qe ^ cin,               // qe: one XOR a bit
                   s1,                     // s2
                   gate_q};                // s1
    end

endmodule
