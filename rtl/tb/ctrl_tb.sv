// ctrl_tb: self-checking bench of ctrl (rtl/ctrl.sv) in Icarus Verilog (-g2012).
//
// CLK is 10 MHz: it rises at every multiple of 100 ns and falls 50 ns later. EN is driven
// with fixed seeds: enables that rise at random phases of CLK and fall at random phases,
// pulses shorter than a clock period, short low gaps, and falls in the middle of a CLKG
// pulse. No EN edge is placed on a CLK edge or 1 ps after it (that instant is a
// metastable one in silicon and a race in RTL; the rules below hold for every other one).
//
// Rules checked (from rtl/ctrl.sv; k counts the rising CLK edges since EN last rose, EN
// high throughout):
//   ENB  is not EN at every instant: it changes only when EN does, and at once.
//   ENS  rises on the 2nd rising CLK edge after EN rises (k = 2), and at no other time;
//        it falls at the instant EN falls, and at no other time.
//   CLKG rises only on a rising CLK edge and falls only on the falling CLK edge of the same
//        period, so every CLKG high is a whole CLK high phase (no runt pulse); it first
//        rises on the 3rd rising CLK edge after EN rises (k = 3), pulses on every later
//        edge while EN stays high, and does not rise once EN has fallen. EN falling while
//        CLKG is high leaves that pulse whole.
// Level checks 1 ps after every rising CLK edge and after every EN edge back the edge
// checks, so a missing edge is seen as well as a wrong one. An X or Z on any output at a
// check is a failure. The last line is `failures = N`, N the number of failed checks.
`timescale 1ps / 1ps

module ctrl_tb;
    localparam int PERIOD = 100_000;   // 10 MHz, in ps
    localparam int HALF   = PERIOD / 2;
    localparam int SEED   = 1225;      // fixed seed: every run drives the same EN

    logic CLK = 1'b0;
    logic EN;
    wire  CLKG, ENS, ENB;

    ctrl dut (.CLK(CLK), .EN(EN), .CLKG(CLKG), .ENS(ENS), .ENB(ENB));

    // Bench state, each written before the edge it describes is driven (no race with the
    // checks that read it).
    int     failures = 0;
    int     checks = 0;
    int     n_rise = 0;                // rising CLK edges so far
    longint t_rise = -1, t_fall = -1;  // time of the last rising / falling CLK edge
    int     n_at_en = 0;               // n_rise when EN last rose
    longint t_en = -1;                 // time of the last EN edge
    longint t_clkg_rise = -1;
    bit     started = 0;               // EN has been driven low once

    // coverage of the cases asked for
    int cov_rise_high = 0, cov_rise_low = 0, cov_short = 0, cov_mid = 0, cov_gap = 0;
    int cov_clkg = 0, cov_ens = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0d ps: %s", $time, what);
    endtask

    function automatic bit known(input logic v);
        return (v === 1'b0) || (v === 1'b1);
    endfunction

    // k: rising CLK edges since EN rose (EN high); -1 while EN is low.
    function automatic int k_edges();
        return (EN === 1'b1) ? n_rise - n_at_en : -1;
    endfunction

    // clock
    initial begin
        forever begin
            n_rise++;
            t_rise = $time;
            CLK = 1'b1;
            #HALF;
            t_fall = $time;
            CLK = 1'b0;
            #HALF;
        end
    end

    // level checks, 1 ps after each rising CLK edge
    always @(posedge CLK) begin
        #1;
        if (started) check_levels("after a rising CLK edge");
    end

    task automatic check_levels(input string where);
        int k = k_edges();
        checks++;
        if (!known(CLKG) || !known(ENS) || !known(ENB)) begin
            fail($sformatf("unknown output %s: CLKG=%b ENS=%b ENB=%b", where, CLKG, ENS, ENB));
            return;
        end
        if (ENB !== ~EN) fail($sformatf("ENB=%b with EN=%b %s", ENB, EN, where));
        if (ENS !== (k >= 2)) fail($sformatf("ENS=%b at k=%0d %s", ENS, k, where));
        // CLKG: only the rising-edge check knows the whole phase; after an EN edge CLKG must
        // hold what it had (EN falling mid-pulse leaves the pulse whole).
        if (where == "after a rising CLK edge" && CLKG !== (k >= 3))
            fail($sformatf("CLKG=%b at k=%0d %s", CLKG, k, where));
    endtask

    // edge checks
    always @(ENB) if (started) begin
        if ($time != t_en) fail("ENB changed without an EN edge");
    end

    always @(ENS) if (started) begin
        if (ENS === 1'b1) begin
            cov_ens++;
            if (!($time == t_rise && k_edges() == 2))
                fail($sformatf("ENS rose at k=%0d, %0d ps after the last rising CLK edge",
                               k_edges(), $time - t_rise));
        end else if (ENS === 1'b0) begin
            if (!($time == t_en && EN === 1'b0)) fail("ENS fell without EN falling");
        end else fail($sformatf("ENS went to %b", ENS));
    end

    always @(CLKG) if (started) begin
        if (CLKG === 1'b1) begin
            t_clkg_rise = $time;
            if ($time != t_rise) fail("CLKG rose off a rising CLK edge (runt)");
            else if (k_edges() < 3) fail($sformatf("CLKG rose at k=%0d", k_edges()));
        end else if (CLKG === 1'b0) begin
            if ($time != t_fall) fail("CLKG fell off a falling CLK edge (runt)");
            else if (t_clkg_rise != t_fall - HALF) fail("CLKG high was not one whole CLK high phase");
            else cov_clkg++;
        end else fail($sformatf("CLKG went to %b", CLKG));
    end

    // EN driver: waits until the absolute time t (moved off the CLK edges), sets EN to v
    int seed = SEED;

    function automatic longint off_edge(input longint t);
        longint p = t % HALF;
        if (p == 0 || p == 1) return t + 2;
        return t;
    endfunction

    task automatic drive_en(input longint t, input logic v);
        longint ta = off_edge(t);
        if (ta <= $time) ta = off_edge($time + 1000);
        #(ta - $time);
        if (v === 1'b1) begin
            if (CLK === 1'b1) cov_rise_high++; else cov_rise_low++;
            n_at_en = n_rise;
        end else if (CLKG === 1'b1) cov_mid++;
        t_en = $time;
        EN = v;
        #1;
        check_levels(v ? "after EN rose" : "after EN fell");
    endtask

    function automatic longint urand(input longint lo, input longint hi);  // lo..hi
        return lo + ($unsigned($random(seed)) % (hi - lo + 1));
    endfunction

    longint t, next_edge;
    int mode;

    initial begin
        EN = 1'b0;
        #(3 * PERIOD + 20_000);
        started = 1;
        t_en = $time;
        check_levels("at the start, EN low");

        repeat (400) begin
            // EN low: long (1..5 periods) or a gap shorter than a period
            if (urand(0, 4) == 0) begin
                t = $time + urand(1_000, PERIOD - 1_000);
                cov_gap++;
            end else t = $time + urand(PERIOD, 5 * PERIOD);
            drive_en(t, 1'b1);

            mode = urand(0, 3);
            case (mode)
                0: begin   // pulse shorter than one clock period
                    drive_en($time + urand(1_000, PERIOD - 1_000), 1'b0);
                    cov_short++;
                end
                1: begin   // one to four periods, any phase
                    drive_en($time + urand(PERIOD, 4 * PERIOD), 1'b0);
                end
                default: begin   // CLKG running, then EN falls inside a CLK high phase
                    next_edge = ($time / PERIOD + 1) * PERIOD;
                    drive_en(next_edge + urand(3, 8) * PERIOD + urand(2, HALF - 2), 1'b0);
                end
            endcase
        end
        #(3 * PERIOD);

        // every case must have been met, or the bench has not checked what it claims
        if (cov_rise_high == 0) fail("coverage: no EN rise in a CLK high phase");
        if (cov_rise_low == 0)  fail("coverage: no EN rise in a CLK low phase");
        if (cov_short == 0)     fail("coverage: no EN pulse shorter than a period");
        if (cov_gap == 0)       fail("coverage: no EN low gap shorter than a period");
        if (cov_mid == 0)       fail("coverage: no EN fall during a CLKG pulse");
        if (cov_ens == 0)       fail("coverage: ENS never rose");
        if (cov_clkg == 0)      fail("coverage: no whole CLKG pulse");
        $display("checks: %0d level checks; EN rises in CLK high %0d, in CLK low %0d; short pulses %0d; short gaps %0d; falls during CLKG high %0d; ENS rises %0d; CLKG pulses %0d",
                 checks, cov_rise_high, cov_rise_low, cov_short, cov_gap, cov_mid, cov_ens, cov_clkg);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
