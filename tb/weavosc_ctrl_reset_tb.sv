// weavosc_ctrl_reset_tb: reset test of the control logic around the model, in Icarus
// From the first assertion of rst_n on, every output is checked for X or Z at
// both edges of CLK and ref_clk: in reset, through the release, clk_ready, a
// count, a second reset in the middle of a count and its release, then EN low
// in the middle of a count (a stalled count) and EN's rise.
// Prints x_outputs = N (unknown outputs seen) and failures = N (wrong values in reset).
`timescale 1ns/1ps
module weavosc_ctrl_reset_tb;
    localparam real F_REF_HZ = 1.0e6;
    localparam int  N_WIN    = 32;

    real        vdd = 1.2;
    logic [6:0] trim = 7'd64;
    logic       clk, ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0, en = 1'b1;
    logic [15:0] n_ref = 16'(N_WIN);
    logic        clk_ready, overflow, done, stalled;
    logic [15:0] count;
    bit          armed = 1'b0;
    int          x_outputs = 0, failures = 0, samples = 0;

    weavosc u_osc (.VDD(vdd), .TRIM(trim), .EN(en), .CLK(clk));

    weavosc_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .ref_clk(ref_clk), .start(start),
                      .n_ref(n_ref), .clk_ready(clk_ready), .count(count),
                      .overflow(overflow), .done(done), .stalled(stalled));

    always #(0.5e9 / F_REF_HZ) ref_clk = ~ref_clk;

    // each unknown output in each sample counts once
    task automatic sample(input string where);
        int bad;
        if (!armed) return;
        samples++;
        bad = int'($isunknown(clk_ready)) + int'($isunknown(count))
            + int'($isunknown(overflow)) + int'($isunknown(done)) + int'($isunknown(stalled));
        if (bad != 0 && x_outputs < 20)
            $display("X %0t (%s): clk_ready %b count %b overflow %b done %b stalled %b",
                     $realtime, where, clk_ready, count, overflow, done, stalled);
        x_outputs += bad;
        if (!rst_n && (clk_ready !== 1'b0 || count !== 16'd0 || overflow !== 1'b0 || done !== 1'b0
                       || stalled !== 1'b0)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t (%s): in reset clk_ready %b count %h overflow %b done %b",
                         $realtime, where, clk_ready, count, overflow, done);
        end
    endtask

    always @(posedge clk)     #1 sample("CLK rise");
    always @(negedge clk)     #1 sample("CLK fall");
    always @(posedge ref_clk) #1 sample("ref_clk rise");
    always @(negedge ref_clk) #1 sample("ref_clk fall");

    task automatic ready_wait();
        int k = 0;
        while (!clk_ready && k < 200) begin
            @(posedge clk);
            k++;
        end
        #1;
        if (!clk_ready) begin
            failures++;
            $display("FAIL %0t: clk_ready low 200 CLK edges after the release", $realtime);
        end
    endtask

    task automatic count_once(input int bound);
        int k = 0;
        @(negedge ref_clk) start = 1'b1;
        repeat (2) @(negedge ref_clk);
        start = 1'b0;
        while (!done && k < bound) begin
            @(negedge ref_clk);
            k++;
        end
    endtask

    initial begin : run
        $timeformat(-9, 0, " ns", 0);
        // outputs are unknown until the first reset; from its assertion on, none may be
        #300;
        rst_n = 1'b0;
        #1 armed = 1'b1;
        sample("reset asserted");
        repeat (8) @(posedge ref_clk);
        @(negedge clk);
        #1 rst_n = 1'b1;
        sample("reset released");
        ready_wait();
        count_once(N_WIN + 64);
        if (!done) begin
            failures++;
            $display("FAIL %0t: no done after the first count", $realtime);
        end
        // a second reset in the middle of a count, away from both clocks' edges
        @(negedge ref_clk) start = 1'b1;
        repeat (N_WIN / 2) @(negedge ref_clk);
        start = 1'b0;
        @(posedge clk) #7 rst_n = 1'b0;
        #1 sample("reset in a count");
        repeat (8) @(posedge ref_clk);
        #3 rst_n = 1'b1;
        sample("second release");
        ready_wait();
        count_once(N_WIN + 64);
        if (!done) begin
            failures++;
            $display("FAIL %0t: no done after the count that follows the second reset", $realtime);
        end
        // EN low in the middle of a count: clk_ready falls at once, the count ends stalled
        @(negedge ref_clk) start = 1'b1;
        repeat (N_WIN / 2) @(negedge ref_clk);
        start = 1'b0;
        #3 en = 1'b0;
        #1 sample("EN low in a count");
        if (clk_ready !== 1'b0) begin
            failures++;
            $display("FAIL %0t: clk_ready %b just after EN fell", $realtime, clk_ready);
        end
        count_once(N_WIN + 160);
        if (!done || !stalled) begin
            failures++;
            $display("FAIL %0t: the count with EN low ended done %b stalled %b", $realtime, done, stalled);
        end
        #5 en = 1'b1;
        sample("EN high");
        ready_wait();
        count_once(N_WIN + 64);
        if (!done || stalled) begin
            failures++;
            $display("FAIL %0t: the count after EN's rise ended done %b stalled %b", $realtime, done, stalled);
        end
        repeat (8) @(posedge ref_clk);
        $display("samples = %0d", samples);
        $display("x_outputs = %0d", x_outputs);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
