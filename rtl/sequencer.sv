// AALMIC conversion sequencer.
//
// Drives the four-capacitor serial charge-sharing DAC, the buffer's auto-zero and the comparator
// through the 32-clock sequence of the block interfaces (Sequence): c = 0..1 sample, then for each
// bit j (MSB first) copy at c = 2+3j, share at c = 3+3j, compare at c = 4+3j. The roles U, L, W, F
// and the kept bound K rotate at the rising edge that ends each compare.
//
// Every control output except LAT, RST and SEL comes straight from a flip-flop, so no decoding
// glitch reaches a switch driver. LAT = (compare flip-flop) AND (CLK low); RST = (sample
// flip-flop) AND NOT (a falling-edge flip-flop that marks the second half of c = 1); SEL = (share
// and compare flip-flop) AND (its copy on the falling edge), so SEL closes at the middle of the
// share clock, once BO has left the copied level for the trial, and opens with the compare's end.
// In each gate only one input moves at a time, so none can glitch.
//
// FAST passes two flip-flops (synchroniser) every clock. While RST_N is low, and for the eight
// clocks after it rises, FAST_Q follows FAST directly and the sequencer stays in the sample state,
// so the bias, the buffer's auto-zero and the comparator's stored offset settle in the right mode
// and the first conversion after reset is valid (it starts at the ninth rising edge). After that
// a change of the synchronised FAST aborts a running conversion (no EOC) and, running or not,
// spends one 32-clock slot in the idle (sample) state before the next conversion may start.
//
// START is sampled at rising edges: while it is high, conversions run back to back. A conversion
// once started runs to its end unless FAST changes or RST_N falls.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       fast,
    input  logic       d,
    output logic [3:0] rd,
    output logic [3:0] wr,
    output logic [3:0] init,
    output logic [5:0] sh,      // s01 s02 s03 s12 s13 s23 as bits 0..5
    output logic       az,
    output logic       smp,
    output logic       sel,
    output logic       rst,
    output logic       lat,
    output logic       fast_q,
    output logic [9:0] dout,
    output logic       eoc
);

    // ---- state -------------------------------------------------------------------------------
    logic [7:0] rr;          // reset release: shifts in ones after RST_N rises
    logic       fs, fq;      // FAST synchroniser, first and second stage
    logic       run;         // a conversion is in progress
    logic       settle;      // the slot after a mode change is being spent
    logic [4:0] c;           // clock within the conversion or the settle slot
    logic [1:0] u, l, w, f;  // capacitor index of each role
    logic       k_is_u;      // the kept bound K is U (else L)
    logic [9:0] sar;         // decided bits

    // registered control outputs, one flip-flop a line (the synthesis script keeps equal lines
    // apart, so each switch driver has a flip-flop of its own)
    logic [3:0] rd_q, wr_q, in_q;
    logic [5:0] sh_q;
    logic       az_q, smp_q, sel_q, samp_q, cmp_q;
    logic       c1_n;        // falling-edge flag: second half of c = 1 (and first half of c = 2)
    logic       sel_n;       // sel_q copied on the falling edge

    // ---- next state ----------------------------------------------------------------------------
    logic       rr_done, chg;
    logic       run_n, settle_n;
    logic [4:0] c_n;
    logic [1:0] u_n, l_n, w_n, f_n;
    logic       k_n;
    logic [9:0] sar_n;
    logic       end_conv;    // this edge ends bit 0 of a valid conversion
    logic       decide;      // this edge ends a compare

    assign rr_done = rr[7];
    assign chg     = rr_done && (fs != fq);
    assign decide  = run && !chg && (c >= 5'd4) && (((c - 5'd4) % 5'd3) == 5'd0);
    assign end_conv = run && !chg && (c == 5'd31);

    always_comb begin
        run_n    = run;
        settle_n = settle;
        c_n      = c;
        u_n      = u;
        l_n      = l;
        w_n      = w;
        f_n      = f;
        k_n      = k_is_u;
        sar_n    = sar;

        // role rotation at the end of each compare
        if (decide) begin
            sar_n = {sar[8:0], d};
            if (d) begin          // V_j becomes the lower bound
                l_n = w;
                w_n = f;
                f_n = l;
                k_n = 1'b1;
            end else begin        // V_j becomes the upper bound
                u_n = w;
                w_n = f;
                f_n = u;
                k_n = 1'b0;
            end
        end

        if (!rr_done) begin
            run_n    = 1'b0;
            settle_n = 1'b0;
            c_n      = 5'd0;
        end else if (chg) begin
            run_n    = 1'b0;
            settle_n = 1'b1;
            c_n      = 5'd0;
        end else if (settle) begin
            c_n = c + 5'd1;
            if (c == 5'd31) begin
                settle_n = 1'b0;
                run_n    = start;
                c_n      = 5'd0;
            end
        end else if (run) begin
            c_n = c + 5'd1;
            if (c == 5'd31) begin
                run_n = start;
                c_n   = 5'd0;
            end
        end else begin
            run_n = start;
            c_n   = 5'd0;
        end

        // a new conversion (or idle) starts from the initial roles
        if (!run_n || c_n == 5'd0) begin
            u_n = 2'd0;
            l_n = 2'd1;
            w_n = 2'd2;
            f_n = 2'd3;
            k_n = 1'b0;
        end
    end

    // ---- decode of the next state into the next outputs ----------------------------------------
    logic       ph_samp, ph_copy, ph_shcmp, ph_cmp;
    logic [1:0] k_idx_n;
    logic [3:0] rd_d, wr_d, in_d;
    logic [5:0] sh_d;

    function automatic logic [5:0] pair(input logic [1:0] a, input logic [1:0] b);
        logic [3:0] m;
        m = (4'b0001 << a) | (4'b0001 << b);
        pair = {m[2] & m[3], m[1] & m[3], m[1] & m[2], m[0] & m[3], m[0] & m[2], m[0] & m[1]};
    endfunction

    always_comb begin
        ph_samp  = !run_n || (c_n <= 5'd1);
        ph_copy  = run_n && (c_n >= 5'd2) && (((c_n - 5'd2) % 5'd3) == 5'd0);
        ph_cmp   = run_n && (c_n >= 5'd4) && (((c_n - 5'd4) % 5'd3) == 5'd0);
        ph_shcmp = run_n && (c_n >= 5'd3) && !ph_copy;
        k_idx_n  = k_n ? u_n : l_n;

        rd_d = 4'b0000;
        wr_d = 4'b0000;
        in_d = 4'b0000;
        sh_d = 6'b000000;
        if (ph_samp) begin
            in_d = 4'b1111;
            rd_d = 4'b0010;                  // RD1: C1 at VREFN holds RB at VREFN
        end else if (ph_copy) begin
            rd_d = 4'b0001 << k_idx_n;
            wr_d = 4'b0001 << f_n;
        end else if (ph_shcmp) begin
            rd_d = 4'b0001 << w_n;
            sh_d = pair(w_n, f_n);
        end
    end

    // ---- registers -------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rr     <= 8'h00;
            fs     <= 1'b0;
            fq     <= 1'b0;
            run    <= 1'b0;
            settle <= 1'b0;
            c      <= 5'd0;
            u      <= 2'd0;
            l      <= 2'd1;
            w      <= 2'd2;
            f      <= 2'd3;
            k_is_u <= 1'b0;
            sar    <= 10'd0;
            dout   <= 10'd0;
            eoc    <= 1'b0;
            rd_q   <= 4'b0000;               // reset: every DAC switch open
            wr_q   <= 4'b0000;
            in_q   <= 4'b0000;
            sh_q   <= 6'b000000;
            az_q   <= 1'b1;                  // buffer auto-zeroing
            smp_q  <= 1'b0;
            sel_q  <= 1'b0;
            samp_q <= 1'b1;                  // RST high
            cmp_q  <= 1'b0;
        end else begin
            rr     <= {rr[6:0], 1'b1};
            fs     <= fast;
            fq     <= fs;
            run    <= run_n;
            settle <= settle_n;
            c      <= c_n;
            u      <= u_n;
            l      <= l_n;
            w      <= w_n;
            f      <= f_n;
            k_is_u <= k_n;
            sar    <= sar_n;
            eoc    <= end_conv;
            if (end_conv) dout <= sar_n;
            rd_q   <= rd_d;
            wr_q   <= wr_d;
            in_q   <= in_d;
            sh_q   <= sh_d;
            az_q   <= ph_samp;
            smp_q  <= ph_samp;
            sel_q  <= ph_shcmp;
            samp_q <= ph_samp;
            cmp_q  <= ph_cmp;
        end
    end

    // second half of c = 1: set at the falling edge inside c = 1, cleared at the next falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) c1_n <= 1'b0;
        else        c1_n <= run && (c == 5'd1);
    end

    // second half of the share clock through the compare clock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sel_n <= 1'b0;
        else        sel_n <= sel_q;
    end

    // ---- outputs -----------------------------------------------------------------------------------
    assign rd     = rd_q;
    assign wr     = wr_q;
    assign init   = in_q;
    assign sh     = sh_q;
    assign az     = az_q;
    assign smp    = smp_q;
    assign sel    = sel_q & sel_n;
    assign rst    = samp_q & ~c1_n;
    assign lat    = cmp_q & ~clk;
    assign fast_q = rr_done ? fq : fast;

endmodule
