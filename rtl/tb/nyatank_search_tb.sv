// nyatank_search_tb: self-checking bench of nyatank_search (with its code register) against a VCO stub.
//
// The stub (this bench only) stands for the VCO with VTUNE held at VHOLD and the
// tap: per code the tank frequency from +freq=FILE ($readmemh, 64 words, Hz, code
// 0 first; written by nyatank/search.py from one corner's curves at VHOLD). After
// each code change the frequency glides to the new code's value as a first-order
// lag, tau = 8 ns (the bank's slowest switch node, 7.9 ns: band_walk); the search
// waits 50 ns, so 0.2 % of a step is left when a window opens. CK4 = f / 4 runs
// only while cal is high (low otherwise, as the tap); the bench leaves it low
// while the search holds its counter clear (which makes edges there void) and
// starts it at a random phase when the clear lets go, before each window
// (seeded: one draw a window, no bias on the count).
//
// Plusargs: +freq=FILE +corner=NAME (a label) +first=MHZ +last=MHZ +seed=K
// +seeds=N (seeds K to K+N-1 for each target) +cases=0|1. Parameter F_REF_HZ (REFCLK; the search gets the same value).
//
// Cases (+cases=1; CASE_CHECKS checks, unknown bits counted over 10 output bits a sample):
//   reset     rst_n falls with clk idle and every input X (no edge): code 32, cal,
//             hold, done, error low, none unknown; again mid-window of a search
//   no clock  the stub off (CK4 low), a start: error rises, done stays low, cal and
//             hold fall; again after a good search (the counter must not keep its
//             last count)
//   restart   a start during a search (once in a coarse window, once in a fine
//             one): code back to 32 at that edge, one done at the end, for the
//             second target
//   out of band  targets of 2000 and 3400 MHz: done at code 0 and 63, one fine
//             window, no move past 0 or 63
//   en low    en falls during a search: cal, hold, done, error low
// Sweep: targets from +first to +last MHz in 1 MHz steps, +seeds seeds each, one
// search each, SEARCH_CHECKS checks a search:
//   1 done within the design's bound (cycles from the parameters), error low
//   2 no unknown on the outputs at done
//   3 hold high from start to done, low after
//   4 cal high through every window
//   5 six coarse windows, then 1 to MAX_FINE fine ones
//   6 every window opens >= 50 ns after the last code change (the first >= START)
//   7 every window lasts >= 400 ns (coarse) or 3200 ns (fine)
//   8 the first trial code is 32
//   9 in the walk the code moves by one at a time (never wraps past 0 or 63)
//  10 the code at done is the code register's last load
//  11 the result is within two fine counts of the nearest code's error
// Prints one line a search:
//   SEARCH <corner> <f_ref_hz> <target_mhz> <seed> <code> <time_ns> <fine_windows>
// then "FAIL: ..." for the first 20 failures, then
//   RESULT nyatank_search_tb checks N failures N unknown N searches N
//   END nyatank_search_tb
`timescale 1ns / 1fs

module nyatank_search_tb;

    parameter int unsigned F_REF_HZ = 40_000_000;
    parameter int unsigned MAX_FINE = 3;

    localparam int  CASE_CHECKS   = 30;
    localparam int  SEARCH_CHECKS = 11;
    localparam real TAU_NS        = 8.0;
    localparam real T_REF         = 1.0e9 / F_REF_HZ;

    // the design's cycles, from the parameters (as the search's header gives them)
    function automatic int cyc(input real ns);
        return $rtoi($ceil(ns * F_REF_HZ / 1.0e9 - 1.0e-9));
    endfunction
    localparam int NS = cyc(50.0), NC = cyc(400.0), NF = cyc(3200.0), NX = cyc(30.0);
    localparam int BOUND = (NS + NC + NX + 1) * 6 + (NS + NF + NX + 1) * MAX_FINE;

    logic        clk = 1'b0, rst_n = 1'b1, en = 1'b1, start = 1'b0;
    logic [15:0] target = 16'd0;
    logic        ck4 = 1'b0;
    logic [5:0]  code;
    logic        cal, hold, done, error;

    nyatank_search #(.F_REF_HZ(F_REF_HZ), .MAX_FINE(MAX_FINE)) u_dut (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .target(target), .ck4(ck4),
        .code(code), .cal(cal), .hold(hold), .done(done), .error(error));

    always #(T_REF / 2.0) clk = ~clk;

    // ---------------------------------------------------------------- the VCO stub
    logic [31:0] fword [0:63];
    real         f_code [0:63];
    real         f_from = 0.0, f_to = 0.0, t_chg = 0.0;
    real         h = 1.0;                                  // CK4 half period, ns
    int          glide = 80;                               // CK4 periods left to recompute h in
    bit          stub_on = 1'b1;
    integer      seed = 1;

    function automatic real f_now();
        return f_to + (f_from - f_to) * $exp(-($realtime - t_chg) / TAU_NS);
    endfunction

    function automatic real urand();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    always @(code) begin
        if (!$isunknown(code)) begin
            f_from = f_now();
            f_to   = f_code[code];
            t_chg  = $realtime;
            glide  = 80;                                    // CK4 periods: >= 100 ns (12.5 tau) up to 800 MHz
        end
    end

    // CK4: one loop a period; the half period is recomputed while a glide lasts.
    // Not generated while the search holds its counter clear (clr_q high: every
    // ck4 flop held at 0 by its asynchronous clear, so edges change nothing
    // there); it starts again at a random phase when the clear lets go, once
    // before each window.
    always begin
        wait (cal === 1'b1 && stub_on && u_dut.clr_q === 1'b0);
        #(urand() * 4.0e9 / f_now());                       // a random phase for the coming window:
        while (cal === 1'b1 && stub_on && u_dut.clr_q === 1'b0) begin
            if (glide > 0) begin
                glide--;
                h = 2.0e9 / f_now();
            end
            ck4 = 1'b1;                                     // the first rising edge 0 to 1 period after the clear
            #(h) ck4 = 1'b0;
            #(h);
        end
    end

    // ---------------------------------------------------------------- monitors
    int          checks = 0, failures = 0, unknown = 0, searches = 0;
    real         t_code = 0.0, t_open = 0.0, t_start = 0.0;
    bit          in_search = 1'b0;
    int          n_coarse, n_fine, bad_settle, bad_len, bad_cal, bad_step, bad_hold;
    logic [5:0]  first_code, last_load;
    bit          first_seen, walk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL: %s", what);
        end
    endtask

    task automatic clear_stats();
        n_coarse = 0; n_fine = 0; bad_settle = 0; bad_len = 0; bad_cal = 0; bad_step = 0; bad_hold = 0;
        first_seen = 1'b0; walk = 1'b0;
    endtask

    always @(code) begin
        if (in_search) begin
            if (walk) begin
                if (!(code == last_load + 6'd1 && last_load != 6'd63) && !(code == last_load - 6'd1 && last_load != 6'd0))
                    bad_step++;
            end
        end
        last_load = code;
        t_code = $realtime;
    end

    always @(posedge u_dut.gate_q) begin
        t_open = $realtime;
        if (in_search) begin
            if ($realtime - t_code < ((n_coarse + n_fine == 0) ? 50.0 : 50.0) - 1.0e-6) bad_settle++;
            if (cal !== 1'b1) bad_cal++;
            if (u_dut.fine) begin
                n_fine++;
                walk = 1'b1;
            end else
                n_coarse++;
        end
    end

    always @(negedge u_dut.gate_q) begin
        if (in_search) begin
            if ($realtime - t_open < (u_dut.fine ? 3200.0 : 400.0) - 1.0e-6) bad_len++;
            if (cal !== 1'b1) bad_cal++;
        end
    end

    always @(negedge hold)                                  // hold falling before done or error
        if (in_search) begin
            #(T_REF / 10.0);
            if (done !== 1'b1 && error !== 1'b1) bad_hold++;
        end

    // ---------------------------------------------------------------- helpers
    function automatic real err_mhz(input int c, input real t_mhz);
        return (f_code[c] / 1.0e6 > t_mhz) ? f_code[c] / 1.0e6 - t_mhz : t_mhz - f_code[c] / 1.0e6;
    endfunction

    function automatic real nearest_err(input real t_mhz);
        real best;
        best = 1.0e9;
        for (int c = 0; c < 64; c++) if (err_mhz(c, t_mhz) < best) best = err_mhz(c, t_mhz);
        return best;
    endfunction

    function automatic int unk(input logic [9:0] v);
        int n;
        n = 0;
        for (int i = 0; i < 10; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    function automatic logic [9:0] outs();
        return {code, cal, hold, done, error};
    endfunction

    task automatic pulse_start(input int t_mhz);
        @(negedge clk);
        target = 16'(t_mhz * 16);
        start = 1'b1;
        @(posedge clk);
        t_start = $realtime;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Wait for done or error, at most `cycles` clk cycles; returns the cycles waited.
    task automatic wait_end(input int cycles, output int waited);
        waited = 0;
        while (done !== 1'b1 && error !== 1'b1 && waited < cycles) begin
            @(posedge clk);
            #(T_REF / 10.0);
            waited++;
        end
    endtask

    // One search of the sweep, with its SEARCH_CHECKS checks and its line.
    task automatic one_search(input int t_mhz, input int s, input string corner);
        int waited;
        real t_ns, tol;
        seed = 1000003 * s + t_mhz + F_REF_HZ / 1000;
        clear_stats();
        in_search = 1'b1;
        pulse_start(t_mhz);
        first_code = code;                                   // half a cycle after the start edge
        first_seen = 1'b1;
        wait_end(BOUND + 4, waited);
        t_ns = $realtime - t_start - T_REF / 10.0;
        in_search = 1'b0;
        searches++;
        check(done === 1'b1 && error === 1'b0 && t_ns <= BOUND * T_REF + 1.0e-3,
              $sformatf("%s %0d MHz seed %0d: done %b error %b after %.1f ns (bound %.1f)",
                        corner, t_mhz, s, done, error, t_ns, BOUND * T_REF));
        check(unk(outs()) == 0, $sformatf("%s %0d MHz seed %0d: unknown output %b", corner, t_mhz, s, outs()));
        @(posedge clk);
        #(T_REF / 10.0);
        check(bad_hold == 0 && hold === 1'b0, $sformatf("%s %0d MHz seed %0d: hold fell early or stayed high", corner, t_mhz, s));
        check(bad_cal == 0, $sformatf("%s %0d MHz seed %0d: cal low in a window", corner, t_mhz, s));
        check(n_coarse == 6 && n_fine >= 1 && n_fine <= MAX_FINE,
              $sformatf("%s %0d MHz seed %0d: %0d coarse and %0d fine windows", corner, t_mhz, s, n_coarse, n_fine));
        check(bad_settle == 0, $sformatf("%s %0d MHz seed %0d: %0d windows opened under 50 ns after a code change", corner, t_mhz, s, bad_settle));
        check(bad_len == 0, $sformatf("%s %0d MHz seed %0d: %0d windows too short", corner, t_mhz, s, bad_len));
        check(first_seen && first_code == 6'd32, $sformatf("%s %0d MHz seed %0d: first trial %0d", corner, t_mhz, s, first_code));
        check(bad_step == 0, $sformatf("%s %0d MHz seed %0d: %0d walk moves not by one", corner, t_mhz, s, bad_step));
        check(code === last_load, $sformatf("%s %0d MHz seed %0d: code %0d, last load %0d", corner, t_mhz, s, code, last_load));
        tol = 2.0 * 4.0 * F_REF_HZ / NF / 1.0e6 + 0.01;      // two fine counts, MHz
        check(!$isunknown(code) && err_mhz(code, t_mhz) <= nearest_err(t_mhz) + tol,
              $sformatf("%s %0d MHz seed %0d: code %0d is %.2f MHz off, the nearest %.2f", corner, t_mhz, s,
                        code, err_mhz(code, t_mhz), nearest_err(t_mhz)));
        $display("SEARCH %s %0d %0d %0d %0d %.1f %0d", corner, F_REF_HZ, t_mhz, s, code, t_ns, n_fine);
    endtask

    // ---------------------------------------------------------------- the cases
    task automatic reset_sample(input string what);
        logic [9:0] v;
        v = outs();
        unknown += unk(v);
        check(code === 6'd32 && cal === 1'b0 && hold === 1'b0 && done === 1'b0 && error === 1'b0,
              $sformatf("reset %s: code %b cal %b hold %b done %b error %b", what, code, cal, hold, done, error));
    endtask

    task automatic cases();
        int waited, n_done;
        // reset from power-up: clk idle (it is running, so wait for it low and
        // sample before its next edge), every input X
        en = 1'bx; start = 1'bx; target = 'x;
        @(negedge clk);
        #(T_REF / 8.0) rst_n = 1'b0;
        #(T_REF / 8.0) reset_sample("at power-up");
        #(T_REF) reset_sample("held through an edge, inputs X");
        en = 1'b1; start = 1'b0; target = 16'd0;
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // reset in the middle of a window
        seed = 7;
        pulse_start(2700);
        wait (u_dut.gate_q === 1'b1);
        #(T_REF * 3.3) rst_n = 1'b0;
        #(T_REF / 8.0) reset_sample("mid-window");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // no clock: the stub off
        stub_on = 1'b0;
        pulse_start(2700);
        n_done = 0;
        wait_end(BOUND + 4, waited);
        check(error === 1'b1 && done === 1'b0, $sformatf("no clock: error %b done %b", error, done));
        @(posedge clk); #(T_REF / 10.0);
        check(cal === 1'b0 && hold === 1'b0, $sformatf("no clock: cal %b hold %b after the error", cal, hold));
        check(waited <= NS + NC + NX + 2, $sformatf("no clock: error after %0d cycles, not at the first window", waited));
        check(ck4 === 1'b0, "no clock: CK4 moved with the stub off");

        // a good search, then no clock: the last count must not be read again
        stub_on = 1'b1;
        pulse_start(2900);
        wait_end(BOUND + 4, waited);
        check(done === 1'b1 && error === 1'b0, $sformatf("good search before no clock: done %b error %b", done, error));
        @(posedge clk);
        stub_on = 1'b0;
        pulse_start(2900);
        wait_end(BOUND + 4, waited);
        check(error === 1'b1 && done === 1'b0, $sformatf("no clock after a search: error %b done %b", error, done));
        @(posedge clk); #(T_REF / 10.0);
        check(cal === 1'b0 && hold === 1'b0, $sformatf("no clock after a search: cal %b hold %b", cal, hold));
        stub_on = 1'b1;

        // restart during a coarse window: a second start, code back to 32 at once
        for (int which = 0; which < 2; which++) begin
            int k;
            pulse_start(2500);
            k = 0;
            // the third coarse window, or the first fine one
            while (k < (which == 0 ? 3 : 7)) begin
                @(posedge u_dut.gate_q);
                k++;
            end
            check(u_dut.fine === (which == 1), $sformatf("restart %0d: window kind %b", which, u_dut.fine));
            #(T_REF * 2.5);
            clear_stats();
            in_search = 1'b1;
            pulse_start(2900);
            #(T_REF / 10.0);
            check(code === 6'd32 && hold === 1'b1 && cal === 1'b1 && done === 1'b0,
                  $sformatf("restart %0d: code %0d hold %b cal %b done %b after the second start", which, code, hold, cal, done));
            n_done = 0;
            fork
                begin
                    wait_end(BOUND + 4, waited);
                end
                begin
                    forever @(posedge done) n_done++;
                end
            join_any
            disable fork;
            in_search = 1'b0;
            check(done === 1'b1 && error === 1'b0 && n_done == 1 && waited <= BOUND + 1,
                  $sformatf("restart %0d: done %b error %b (%0d dones) after %0d cycles", which, done, error, n_done, waited));
            check(n_coarse == 6 && n_fine >= 1 && n_fine <= MAX_FINE,
                  $sformatf("restart %0d: %0d coarse and %0d fine windows after the restart", which, n_coarse, n_fine));
            check(err_mhz(code, 2900) <= nearest_err(2900) + 2.0 * 4.0 * F_REF_HZ / NF / 1.0e6 + 0.01,
                  $sformatf("restart %0d: code %0d for 2900 MHz", which, code));
        end

        // targets outside the band: the search ends at code 0 or 63, never past it
        for (int which = 0; which < 2; which++) begin
            int t_mhz;
            logic [5:0] want;
            t_mhz = which ? 3400 : 2000;
            want = which ? 6'd63 : 6'd0;
            clear_stats();
            in_search = 1'b1;
            pulse_start(t_mhz);
            wait_end(BOUND + 4, waited);
            in_search = 1'b0;
            check(done === 1'b1 && error === 1'b0 && code === want,
                  $sformatf("%0d MHz (out of the band): done %b error %b code %0d", t_mhz, done, error, code));
            check(bad_step == 0, $sformatf("%0d MHz (out of the band): %0d walk moves not by one (a wrap)", t_mhz, bad_step));
            check(n_coarse == 6 && n_fine == 1,
                  $sformatf("%0d MHz (out of the band): %0d coarse and %0d fine windows", t_mhz, n_coarse, n_fine));
        end

        // en low during a search
        pulse_start(2600);
        repeat (40) @(posedge clk);
        @(negedge clk) en = 1'b0;
        @(posedge clk); #(T_REF / 10.0);
        check(cal === 1'b0 && hold === 1'b0 && done === 1'b0 && error === 1'b0,
              $sformatf("en low: cal %b hold %b done %b error %b", cal, hold, done, error));
        repeat (3) @(posedge clk);
        check(u_dut.gate_q === 1'b0 && u_dut.clr_q === 1'b1, "en low: the counter not cleared and stopped");
        @(negedge clk) en = 1'b1;
        pulse_start(2600);                                   // and a start after it works
        wait_end(BOUND + 4, waited);
        check(done === 1'b1 && error === 1'b0, $sformatf("after en low: done %b error %b", done, error));

        // reset right at the end: reset again (no edge), all known
        @(negedge clk);
        #(T_REF / 8.0) rst_n = 1'b0;
        #(T_REF / 8.0) reset_sample("after a search");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // ---------------------------------------------------------------- run
    initial begin : run
        string freqfile, corner;
        int first, last, seed0, nseeds, do_cases, checks_before;
        real limit;
        if (!$value$plusargs("freq=%s", freqfile) || !$value$plusargs("corner=%s", corner) ||
            !$value$plusargs("first=%d", first) || !$value$plusargs("last=%d", last) ||
            !$value$plusargs("seed=%d", seed0) || !$value$plusargs("seeds=%d", nseeds) || !$value$plusargs("cases=%d", do_cases)) begin
            $display("FATAL: give +freq=FILE +corner=NAME +first=MHZ +last=MHZ +seed=K +seeds=N +cases=0|1");
            $finish(0);
        end
        for (int c = 0; c < 64; c++) fword[c] = 'x;
        $readmemh(freqfile, fword);
        for (int c = 0; c < 64; c++) begin
            if ($isunknown(fword[c]) || fword[c] == 0) begin
                $display("FATAL: %s: no frequency for code %0d", freqfile, c);
                $finish(0);
            end
            f_code[c] = fword[c];
        end
        f_from = f_code[32];
        f_to = f_code[32];
        // watchdog: a bench that waits for an edge that never comes ends here
        limit = ((last - first + 1) * nseeds + 20) * (BOUND + 10) * T_REF + 1.0e4;
        fork
            begin
                #(limit);
                $display("FATAL: no end after %.0f ns", limit);
                $finish(0);
            end
        join_none

        // power-up with no reset: outputs unknown; the sweep starts from a reset
        #(T_REF * 0.3) rst_n = 1'b0;
        #(T_REF) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        if (do_cases) begin
            checks_before = checks;
            cases();
            if (checks - checks_before != CASE_CHECKS) begin
                $display("FATAL: the cases made %0d checks, CASE_CHECKS is %0d", checks - checks_before, CASE_CHECKS);
                $finish(0);
            end
        end
        for (int t = first; t <= last; t++)
            for (int s = seed0; s < seed0 + nseeds; s++)
                one_search(t, s, corner);

        $display("RESULT nyatank_search_tb checks %0d failures %0d unknown %0d searches %0d", checks, failures, unknown, searches);
        $display("END nyatank_search_tb");
        $finish(0);
    end

endmodule
