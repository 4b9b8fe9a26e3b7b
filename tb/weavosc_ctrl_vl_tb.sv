// weavosc_ctrl_vl_tb: the control logic with ideal clocks, for Verilator (--binary --timing)
// CLK 123 ns, ref_clk 1 us: clk_ready on the 64th CLK edge, a count of
// 4096 ref cycles within one count of 4096 * 1000 / 123, a saturated one;
// en low: clk_ready falls at once, a count with CLK stopped ends stalled.
// Prints each check that fails, then failures = N.
`timescale 1ns/1ps
module weavosc_ctrl_vl_tb;
    localparam real T_CLK_NS = 123.0;
    localparam real T_REF_NS = 1000.0;
    localparam int  READY    = 64;

    logic        clk = 1'b0, ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0, en = 1'b1, clk_on = 1'b1;
    logic [15:0] n_ref = 16'd0;
    logic        clk_ready, overflow, done, stalled;
    logic [15:0] count;
    int          failures = 0;

    weavosc_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .ref_clk(ref_clk), .start(start),
                      .n_ref(n_ref), .clk_ready(clk_ready), .count(count),
                      .overflow(overflow), .done(done), .stalled(stalled));

    // CLK stops low while clk_on is low
    always #(T_CLK_NS / 2) clk = clk_on ? ~clk : 1'b0;
    always #(T_REF_NS / 2) ref_clk = ~ref_clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t: %s", $realtime, what);
    endtask

    task automatic measure(input int n, output int c, output bit ovf);
        int k = 0;
        @(negedge ref_clk);
        n_ref = 16'(n);
        start = 1'b1;
        repeat (2) @(negedge ref_clk);
        start = 1'b0;
        while (!done && k < n + 160) begin
            @(negedge ref_clk);
            k++;
        end
        if (!done) fail($sformatf("no done (n_ref %0d)", n));
        c = int'(count);
        ovf = overflow;
    endtask

    initial begin : run
        int  c;
        bit  ovf;
        real want;

        $timeformat(-9, 0, " ns", 0);
        #200 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge clk);
        #1 rst_n = 1'b1;
        for (int i = 1; i <= READY + 2; i++) begin
            @(posedge clk);
            #1;
            if (i < READY && clk_ready) fail($sformatf("clk_ready high after CLK edge %0d", i));
            if (i >= READY && !clk_ready) fail($sformatf("clk_ready low after CLK edge %0d", i));
        end

        measure(4096, c, ovf);
        want = 4096.0 * T_REF_NS / T_CLK_NS;
        $display("count_4096 = %0d", c);
        if (c < want - 1.0 || c > want + 1.0 || ovf)
            fail($sformatf("count %0d overflow %0b, want %.2f +/- 1", c, ovf, want));

        measure(8192, c, ovf);
        $display("count_8192 = %0d", c);
        if (c != 65535 || !ovf) fail($sformatf("long window: count %0d overflow %0b, want 65535 and 1", c, ovf));

        // en low: clk_ready falls at once; a count with CLK stopped ends stalled
        en = 1'b0;
        #1 if (clk_ready) fail("clk_ready high just after en fell");
        clk_on = 1'b0;
        measure(64, c, ovf);
        if (!stalled || c != 0) fail($sformatf("count with CLK stopped: stalled %0b count %0d", stalled, c));
        clk_on = 1'b1;
        #(4 * T_CLK_NS) en = 1'b1;
        wait (clk_ready);
        measure(4096, c, ovf);
        if (stalled) fail("a count with en high ended stalled");
        if (c < want - 1.0 || c > want + 1.0) fail($sformatf("count after en's rise %0d, want %.2f +/- 1", c, want));

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
