// ctrl_reset_tb: ctrl's reset test in Icarus Verilog (-g2012).
//
// Power-up: every register and the latch of ctrl start unknown (X), and so does EN (a pin
// whose driver is not up yet). Then EN is driven low, and every output must be known from
// then on. Sixteen copies of ctrl are powered up together. Copies 0-7 see the 10 MHz CLK
// from power-up; EN goes low 5, 20, 45 and 49.9 ns into a high phase (0-3) and into a low
// phase (4-7), so its fall meets every state of the clock gate. Copies 8-15 have the same
// EN, but their CLK is held (high for 8-11, low for 12-15) until 200 ns after EN falls and
// then follows the clock: EN low must clear ctrl without any clock edge.
//
// What is sampled, every 1 ns over 20 CLK periods after EN falls (and 1 ps after every
// change of an output):
//   ENS and ENB from the instant EN falls: EN low clears the synchroniser at once, and ENB
//        is EN inverted;
//   CLKG from the instant EN falls if that copy's CLK is low then, else from its next
//        falling CLK edge: the clock gate is a latch with no reset, which takes its value
//        (0, from the cleared synchroniser) while CLK is low. If CLK is high when EN falls,
//        CLKG = CLK & (unknown latch) is unknown until CLK falls; nolclk, held at rest by
//        ENS low, ignores it.
// An output that is X or Z at any sampled time counts once for its copy of ctrl; the last
// line is `unknown_outputs = N` (N of 48 outputs). A copy with no sample is a failed run.
`timescale 1ps / 1ps

module ctrl_reset_tb;
    localparam int PERIOD = 100_000;
    localparam int HALF   = PERIOD / 2;
    localparam int N      = 16;
    localparam int SPAN   = 20 * PERIOD;   // sampled span after EN falls
    // when EN falls, ps after power-up; CLK starts high at 0 in every copy, so these are
    // 5, 20, 45, 49.9 ns into a high phase and 5, 20, 45, 49.9 ns into a low phase
    function automatic longint T_EN(input int i);
        longint into;
        case (i % 4)
            0: into = 5_000;
            1: into = 20_000;
            2: into = 45_000;
            default: into = 49_900;
        endcase
        return 2 * PERIOD + (i % 8 >= 4 ? HALF : 0) + into;
    endfunction

    logic         clk_run = 1'b1;  // the 10 MHz clock, high in the first half of each period
    logic [N-1:0] clk;
    logic [N-1:0] en  = 'x;
    logic [N-1:0] held = '0;       // copy's CLK held, before EN falls
    wire  [N-1:0] clkg, ens, enb;

    genvar g;
    generate
        for (g = 0; g < N; g++) begin : dut
            ctrl u (.CLK(clk[g]), .EN(en[g]), .CLKG(clkg[g]), .ENS(ens[g]), .ENB(enb[g]));
        end
    endgenerate

    initial forever begin
        #HALF clk_run = 1'b0;
        #HALF clk_run = 1'b1;
    end
    for (genvar i = 0; i < N; i++) begin : clocks
        initial held[i] = (i >= 8);
        assign clk[i] = held[i] ? (i < 12) : clk_run;
    end

    bit     unknown [N][3];       // [copy][CLKG, ENS, ENB] seen unknown
    int     samples [N];
    longint t_clkg_from [N];      // EN's fall if CLK is low then, else CLK's next fall
    initial for (int i = 0; i < N; i++) t_clkg_from[i] = -1;

    function automatic bit xz(input logic v);
        return !((v === 1'b0) || (v === 1'b1));
    endfunction

    task automatic sample(input int i);
        longint t_en = T_EN(i);
        if ($time <= t_en || $time > t_en + SPAN) return;
        samples[i]++;
        if (xz(ens[i])) unknown[i][1] = 1;
        if (xz(enb[i])) unknown[i][2] = 1;
        if (t_clkg_from[i] >= 0 && $time > t_clkg_from[i] && xz(clkg[i])) unknown[i][0] = 1;
    endtask

    // EN of each copy falls at its time (from X to 0)
    for (genvar i = 0; i < N; i++) begin : drive
        initial begin
            #(T_EN(i));
            en[i] = 1'b0;
            if (clk[i] !== 1'b0) @(negedge clk[i]);
            t_clkg_from[i] = $time;
        end
        initial if (i >= 8) begin
            #(T_EN(i) + 200_000);
            held[i] = 1'b0;
        end
        // on every change of an output, 1 ps later (after the change settles)
        always @(clkg[i] or ens[i] or enb[i]) #1 sample(i);
    end

    // every 1 ns
    initial begin
        #1;
        forever begin
            for (int i = 0; i < N; i++) sample(i);
            #1000;
        end
    end

    int total = 0, all = 0;
    bit bad = 0;
    initial begin
        #(T_EN(N-1) + SPAN + PERIOD);
        for (int i = 0; i < N; i++) begin
            all += samples[i];
            if (samples[i] == 0) begin
                $display("ERROR: copy %0d was never sampled", i);
                bad = 1;
            end
            for (int j = 0; j < 3; j++) if (unknown[i][j]) begin
                total++;
                case (j)
                    0: $display("unknown: copy %0d (EN low at %0d ps) CLKG", i, T_EN(i));
                    1: $display("unknown: copy %0d (EN low at %0d ps) ENS", i, T_EN(i));
                    default: $display("unknown: copy %0d (EN low at %0d ps) ENB", i, T_EN(i));
                endcase
            end
        end
        $display("samples: %0d in all, %0d copies", all, N);
        if (bad) $fatal(1, "reset test could not sample every copy");
        $display("unknown_outputs = %0d", total);
        $finish;
    end
endmodule
