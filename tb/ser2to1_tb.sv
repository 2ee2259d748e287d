// ser2to1_tb: self-checking test of rtl/ser2to1.sv (Icarus, iverilog -g2012).
//
// A core model launches a counted number of seeded random words on wclk (300 ps after its rising edge, a core
// flop's clock-to-output). After every rising edge of ck the test compares wclk and b with the cycle relations of
// the RTL header: with E1 the first ck edge after rstn rises, wclk rises at E(3+2n), and the word launched on
// wclk rising edge n is on b as its low byte from E(5+2n) and as its high byte from E(6+2n). The run has
// RUNS reset releases, each at a different point of the ck period, with an asynchronous reset in between
// (wclk and b must fall to 0 at once, before any ck edge). It prints the counts and ends with $fatal on a miss.
`timescale 1ps / 1ps

module ser2to1_tb;
    localparam int TCK    = 3200;   // CLK[7] period, ps
    localparam int WORDS  = 1000;   // words checked after each reset release
    localparam int RUNS   = 4;      // reset releases
    localparam int TCORE  = 300;    // core clock-to-output after wclk rises, ps
    localparam int TCHECK = 1600;   // outputs checked this long after each ck edge (the aligner's CLK[3])
    localparam logic [15:0] W_IDLE = 16'h9a6c;  // the core's word while it is in reset

    logic        ck = 1'b0;
    logic        rstn = 1'b0;
    logic [15:0] w = W_IDLE;
    logic [7:0]  b;
    logic        wclk;

    int unsigned passed = 0, failed = 0;
    int unsigned seed = 32'd20250101;

    ser2to1 dut (.ck(ck), .rstn(rstn), .w(w), .b(b), .wclk(wclk));

    always #(TCK / 2) ck = ~ck;

    logic [15:0] words [0:WORDS+7];
    int          nlaunch = 0;     // words launched since the last reset release
    bit          core_on = 1'b0;  // the core launches words (after a release)

    // Core: a new word after each rising edge of wclk, from wclk rising edge 0 on.
    always @(posedge wclk) begin
        if (core_on) begin
            #(TCORE);
            w <= words[nlaunch];
            nlaunch <= nlaunch + 1;
        end
    end

    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want, input int e);
        if (got === want) passed++;
        else begin
            failed++;
            if (failed <= 20) $display("MISS %s at E%0d (t = %0t): got %h, want %h", what, e, $time, got, want);
        end
    endtask

    // Expected b after ck edge e (E1 = first edge after rstn rises).
    function automatic logic [7:0] want_b(input int e);
        int k;
        if (e < 3) return 8'h00;
        if (e == 3) return W_IDLE[7:0];
        if (e == 4) return W_IDLE[15:8];
        k = e - 5;
        return (k % 2 == 0) ? words[k / 2][7:0] : words[k / 2][15:8];
    endfunction

    // Reset release, ps after a ck rising edge: early, late and in the middle of the period.
    int offs [RUNS] = '{700, 1900, 100, 3100};

    initial begin
        int e;
        for (int r = 0; r < RUNS; r++) begin
            for (int i = 0; i < WORDS + 8; i++) words[i] = 16'($urandom(seed));
            // Reset: from the middle of a ck high phase, asynchronously.
            @(posedge ck);
            #(TCK / 4);
            rstn = 1'b0;
            core_on = 1'b0;
            #1;
            check("wclk in reset (async)", {7'b0, wclk}, 8'h00, 0);
            check("b in reset (async)", b, 8'h00, 0);
            w = W_IDLE;
            repeat (3) @(posedge ck);
            #(TCHECK);
            check("wclk in reset", {7'b0, wclk}, 8'h00, 0);
            check("b in reset", b, 8'h00, 0);
            // Release at a chosen point of the ck period.
            @(posedge ck);
            #(offs[r]);
            nlaunch = 0;
            core_on = 1'b1;
            rstn = 1'b1;
            e = 0;
            while (e < 6 + 2 * WORDS) begin
                @(posedge ck);
                e++;
                #(TCHECK);
                check("wclk", {7'b0, wclk}, (e >= 3 && e % 2 == 1) ? 8'h01 : 8'h00, e);
                check("b", b, want_b(e), e);
            end
            check("words launched", 8'(nlaunch > WORDS), 8'h01, e);
        end
        $display("ser2to1_tb: %0d runs x %0d words, %0d checks: %0d passed, %0d failed",
                 RUNS, WORDS, passed + failed, passed, failed);
        if (failed != 0 || passed == 0) $fatal(1, "ser2to1_tb: FAILED");
        $display("ser2to1_tb: PASSED");
        $finish;
    end
endmodule
