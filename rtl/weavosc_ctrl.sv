// weavosc_ctrl: clock-ready flag and frequency counter of the weavosc macro
//
// Two clock domains. clk is the macro's CLK; ref_clk is the tester's or the
// SoC's reference, which times the window and owns start, count, overflow and
// done. rst_n asserts asynchronously and is released through two flops in
// each domain.
//
// crossing: the window is one level, gate, timed in ref_clk and passed to clk
// through two flops; the clk side counts while it sees gate high and sends
// the level it saw back through two flops as ack. The count bus crosses only
// after ack has fallen, when the clk side has stopped counting and gate stays
// low until the next start, so every bit is stable for at least one ref_clk
// period before it is sampled; no bus bit is synchronised on its own.
//
// resolution: gate's two edges reach the clk side through the same
// synchroniser, each late by between one and two CLK periods, so the count is
// the number of CLK rising edges in a window of exactly n_ref / f_ref, less
// than one count from n_ref * f_clk / f_ref either way: one count.
//
// en (release 0.5) is the macro's EN. Low, it resets the clk domain at once
// with rst_n, so clk_ready falls and its READY_CYCLES restart from en's rise.
// A count ends stalled (done with stalled set, count 0) when en was low at any
// time from its start (en_low: set at once by en low, cleared through two
// ref_clk flops, so a pulse shorter than a ref_clk period is still seen), or
// when the clk side has not handed the count back STALL_CYCLES ref_clk cycles
// after the window (a dead or too slow CLK: below about 2 f_ref / STALL_CYCLES).
// A count is started once clk_ready is high: CLK starts only after the macro's
// start delay, and a count begun before then reads short and is not flagged.

module weavosc_ctrl #(
    parameter int READY_CYCLES = 64,   // CLK rising edges from rst_n release to clk_ready, synchroniser's two included
    parameter int STALL_CYCLES = 64    // ref_clk cycles after the window before a count is stalled
) (
    input  logic        clk,           // the macro's CLK
    input  logic        rst_n,         // asynchronous, active low
    input  logic        en,            // the macro's EN, asynchronous: low stops CLK
    input  logic        ref_clk,       // tester or SoC reference
    input  logic        start,         // ref_clk domain: a rising level starts one count
    input  logic [15:0] n_ref,         // window in ref_clk cycles; 0 counts nothing
    output logic        clk_ready,     // READY_CYCLES CLK cycles after reset
    output logic [15:0] count,
    output logic        overflow,
    output logic        done,
    output logic        stalled        // with done: CLK stopped during the count, count 0
);

    localparam int SYNC = 2;
    localparam int RDY_W = $clog2(READY_CYCLES);
    localparam logic [RDY_W-1:0] RDY_LAST = RDY_W'(READY_CYCLES - SYNC - 1);
    localparam int STL_W = $clog2(STALL_CYCLES);
    localparam logic [STL_W-1:0] STL_LAST = STL_W'(STALL_CYCLES - 1);

    logic [SYNC-1:0] clk_rst_q, ref_rst_q, en_low_q;
    logic            clk_rst_n, ref_rst_n, clk_arst_n, en_low, lost;
    logic [STL_W-1:0] drain_cnt;
    logic [RDY_W-1:0] rdy_cnt;
    logic [SYNC-1:0] gate_clk_q, ack_q;
    logic            gate, gate_clk, gate_clk_d, ack, seen, start_d;
    logic [15:0]     cnt, win;
    logic            cnt_ovf;

    typedef enum logic [1:0] {IDLE, WINDOW, DRAIN} state_t;
    state_t state;

    // reset release, synchronised to each clock; en low resets the clk side too
    assign clk_arst_n = rst_n & en;

    always_ff @(posedge clk or negedge clk_arst_n)
        if (!clk_arst_n) clk_rst_q <= '0;
        else             clk_rst_q <= {clk_rst_q[SYNC-2:0], 1'b1};

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_rst_q <= '0;
        else        ref_rst_q <= {ref_rst_q[SYNC-2:0], 1'b1};

    assign clk_rst_n = clk_rst_q[SYNC-1];
    assign ref_rst_n = ref_rst_q[SYNC-1];

    // clk domain: clock-ready after the release plus READY_CYCLES - SYNC edges
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            rdy_cnt   <= '0;
            clk_ready <= 1'b0;
        end else if (!clk_ready) begin
            rdy_cnt <= rdy_cnt + 1'b1;
            if (rdy_cnt == RDY_LAST) clk_ready <= 1'b1;
        end

    // clk domain: gate in, counter, ack out
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) gate_clk_q <= '0;
        else            gate_clk_q <= {gate_clk_q[SYNC-2:0], gate};

    assign gate_clk = gate_clk_q[SYNC-1];

    // the first edge that sees gate is counted, so the clear loads 1
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            gate_clk_d <= 1'b0;
            cnt        <= '0;
            cnt_ovf    <= 1'b0;
        end else begin
            gate_clk_d <= gate_clk;
            if (gate_clk && !gate_clk_d) begin
                cnt     <= 16'd1;
                cnt_ovf <= 1'b0;
            end else if (gate_clk) begin
                if (cnt == 16'hffff) cnt_ovf <= 1'b1;
                else                 cnt <= cnt + 16'd1;
            end
        end

    // ref_clk domain: start, window, ack in, hand-over
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ack_q <= '0;
        else            ack_q <= {ack_q[SYNC-2:0], gate_clk};

    assign ack = ack_q[SYNC-1];

    // en low seen in the ref_clk domain: set at once, cleared through two flops
    always_ff @(posedge ref_clk or negedge en)
        if (!en) en_low_q <= '1;
        else     en_low_q <= {en_low_q[SYNC-2:0], 1'b0};

    assign en_low = en_low_q[SYNC-1];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state    <= IDLE;
            start_d  <= 1'b0;
            gate     <= 1'b0;
            win      <= '0;
            seen     <= 1'b0;
            lost     <= 1'b0;
            drain_cnt <= '0;
            count    <= '0;
            overflow <= 1'b0;
            done     <= 1'b0;
            stalled  <= 1'b0;
        end else begin
            start_d <= start;
            case (state)
                IDLE:
                    if (start && !start_d) begin
                        count    <= '0;
                        overflow <= 1'b0;
                        stalled  <= 1'b0;
                        seen     <= 1'b0;
                        lost     <= en_low;
                        drain_cnt <= '0;
                        win      <= n_ref;
                        if (n_ref == '0) begin
                            done <= 1'b1;
                        end else begin
                            done  <= 1'b0;
                            gate  <= 1'b1;
                            state <= WINDOW;
                        end
                    end
                // gate high for exactly n_ref ref_clk cycles
                WINDOW: begin
                    seen <= seen | ack;
                    lost <= lost | en_low;
                    if (win == 16'd1) begin
                        gate  <= 1'b0;
                        state <= DRAIN;
                    end
                    win <= win - 16'd1;
                end
                // the clk side saw gate and has let it go: cnt is still
                // or it stopped: en low during the count, or no hand-back in time
                DRAIN: begin
                    seen <= seen | ack;
                    lost <= lost | en_low;
                    drain_cnt <= drain_cnt + 1'b1;
                    if (seen && !ack && !lost && !en_low) begin
                        count    <= cnt;
                        overflow <= cnt_ovf;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else if ((seen && !ack) || drain_cnt == STL_LAST) begin
                        stalled  <= 1'b1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end

endmodule
