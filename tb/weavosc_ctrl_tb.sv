// weavosc_ctrl_tb: the control logic around the real-number model, in Icarus
// clk_ready on the 64th CLK edge; counts at codes 0, 64, 127 within one count
// of n_ref * freq_hz / f_ref; saturation and overflow; done; zero window;
// EN (release 0.5): clk_ready cleared at once by EN low and set again on the
// 64th CLK edge after EN's rise; a count with EN falling in its window, and one
// started with EN low (no clock), end done and stalled; a count after EN's rise
// is whole again.
// Prints each check that fails, then failures = N.
`timescale 1ns/1ps
module weavosc_ctrl_tb;
    localparam real F_REF_HZ = 1.0e6;
    localparam int  N_TRIM   = 4096;       // the production trim's window
    localparam int  N_SHORT  = 256;
    localparam int  READY    = 64;
    localparam int  SETTLE   = 16;         // ref cycles after a code change

    real        vdd = 1.2;
    logic [6:0] trim = 7'd64;
    logic       clk, ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0, en = 1'b1;
    logic [15:0] n_ref = 16'd0;
    logic        clk_ready, overflow, done, stalled;
    logic [15:0] count;
    int          failures = 0;

    weavosc u_osc (.VDD(vdd), .TRIM(trim), .EN(en), .CLK(clk));

    weavosc_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .ref_clk(ref_clk), .start(start),
                      .n_ref(n_ref), .clk_ready(clk_ready), .count(count),
                      .overflow(overflow), .done(done), .stalled(stalled));

    always #(0.5e9 / F_REF_HZ) ref_clk = ~ref_clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t: %s", $realtime, what);
    endtask

    // one count; returns count, overflow and the model's frequency at both ends
    task automatic measure(input int n, output int c, output bit ovf,
                           output real f_lo, output real f_hi);
        real f0, f1;
        int  k;
        @(negedge ref_clk);
        n_ref = 16'(n);
        f0 = u_osc.freq_hz;
        start = 1'b1;
        // done cleared by the start within two ref cycles, low for the window
        repeat (2) @(negedge ref_clk);
        if (done && n != 0) fail($sformatf("done not cleared by start (n_ref %0d)", n));
        start = 1'b0;
        k = 2;
        while (!done && k < n + 160) begin
            @(negedge ref_clk);
            k++;
        end
        if (!done) fail($sformatf("done not high %0d ref cycles after start (n_ref %0d)", k, n));
        else if (n != 0 && k < n) fail($sformatf("done after %0d ref cycles, before the window of %0d ended", k, n));
        f1 = u_osc.freq_hz;
        c = int'(count);
        ovf = overflow;
        // count, overflow, done hold while done is high
        repeat (8) @(negedge ref_clk);
        if (!done || int'(count) != c || overflow != ovf)
            fail($sformatf("outputs moved after done (n_ref %0d)", n));
        f_lo = (f0 < f1) ? f0 : f1;
        f_hi = (f0 < f1) ? f1 : f0;
    endtask

    task automatic check_code(input int code);
        int  c;
        bit  ovf;
        real f_lo, f_hi, lo, hi;
        trim = 7'(code);
        repeat (SETTLE) @(negedge ref_clk);
        measure(N_TRIM, c, ovf, f_lo, f_hi);
        lo = N_TRIM * f_lo / F_REF_HZ;
        hi = N_TRIM * f_hi / F_REF_HZ;
        $display("count_code%0d = %0d", code, c);
        $display("count_error_code%0d = %.3f", code, c - 0.5 * (lo + hi));
        if (c < lo - 1.0 || c > hi + 1.0)
            fail($sformatf("code %0d: count %0d, model %.1f..%.1f", code, c, lo, hi));
        if (ovf) fail($sformatf("code %0d: overflow set at count %0d", code, c));
    endtask

    initial begin : run
        int  c, n;
        bit  ovf;
        real f_lo, f_hi;

        $timeformat(-9, 0, " ns", 0);
        // reset, released 1 ns after a CLK falling edge
        #200;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge clk);
        #1 rst_n = 1'b1;
        for (int i = 1; i <= READY + 2; i++) begin
            @(posedge clk);
            #1;
            if (i < READY && clk_ready) fail($sformatf("clk_ready high after CLK edge %0d", i));
            if (i >= READY && !clk_ready) fail($sformatf("clk_ready low after CLK edge %0d", i));
        end

        check_code(0);
        check_code(64);
        check_code(127);

        // short window at the highest code: no saturation
        trim = 7'd127;
        repeat (SETTLE) @(negedge ref_clk);
        measure(N_SHORT, c, ovf, f_lo, f_hi);
        $display("count_short = %0d", c);
        if (ovf || c == 65535) fail($sformatf("short window saturated: count %0d, overflow %0b", c, ovf));
        if (c < N_SHORT * f_lo / F_REF_HZ - 1.0 || c > N_SHORT * f_hi / F_REF_HZ + 1.0)
            fail($sformatf("short window: count %0d", c));

        // long window: at least 25% past 65535
        n = int'($ceil(1.25 * 65536.0 * F_REF_HZ / u_osc.freq_hz));
        if (n > 65535) begin
            fail($sformatf("the model's %.0f Hz cannot pass 65535 counts in 65535 ref cycles", u_osc.freq_hz));
        end else begin
            measure(n, c, ovf, f_lo, f_hi);
            $display("count_long = %0d", c);
            $display("n_ref_long = %0d", n);
            if (c != 65535) fail($sformatf("long window (n_ref %0d): count %0d, not saturated at 65535", n, c));
            if (!ovf) fail($sformatf("long window (n_ref %0d): overflow not set", n));
        end

        // a normal count after the overflow clears it
        measure(N_SHORT, c, ovf, f_lo, f_hi);
        if (ovf) fail("overflow not cleared by the next start");

        // zero window counts nothing
        measure(0, c, ovf, f_lo, f_hi);
        if (c != 0 || ovf) fail($sformatf("zero window: count %0d, overflow %0b", c, ovf));

        if (!clk_ready) fail("clk_ready fell without a reset");
        if (stalled) fail("a count with EN high ended stalled");

        // EN low: clk_ready falls at once; a count with EN falling in its window stalls
        trim = 7'd64;
        repeat (SETTLE) @(negedge ref_clk);
        fork
            measure(N_SHORT, c, ovf, f_lo, f_hi);
            begin
                repeat (N_SHORT / 2) @(negedge ref_clk);
                #3 en = 1'b0;
                #1 if (clk_ready) fail("clk_ready high just after EN fell");
            end
        join
        if (!stalled || c != 0) fail($sformatf("count with EN falling in it: stalled %0b count %0d", stalled, c));
        // a count started with EN low: no clock
        measure(N_SHORT, c, ovf, f_lo, f_hi);
        if (!stalled) fail("count with EN low throughout not stalled");
        // EN high: the model starts after its start delay; clk_ready on the 64th edge
        @(negedge ref_clk) en = 1'b1;
        for (int i = 1; i <= READY + 2; i++) begin
            @(posedge clk);
            #1;
            if (i < READY && clk_ready) fail($sformatf("clk_ready high after CLK edge %0d from EN's rise", i));
            if (i >= READY && !clk_ready) fail($sformatf("clk_ready low after CLK edge %0d from EN's rise", i));
        end
        measure(N_SHORT, c, ovf, f_lo, f_hi);
        $display("count_after_en = %0d", c);
        if (stalled) fail("the count after EN's rise ended stalled");
        if (c < N_SHORT * f_lo / F_REF_HZ - 1.0 || c > N_SHORT * f_hi / F_REF_HZ + 1.0)
            fail($sformatf("count after EN's rise: %0d", c));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
