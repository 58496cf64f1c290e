// Self-checking Icarus bench of the sequencer around an ideal four-capacitor serial
// charge-sharing DAC. The DAC model does the copies and shares on real numbers from the
// sequencer's own switch lines, and the comparator model answers d = (VIN > trial). Expected
// codes come from the ideal transfer curve alone (largest k in 0..1023 with k = 0 or VIN above
// VREFN + k LSB), not from the role rotation.
//
// Cases (each prints "CASE name PASS" or "CASE name FAIL (n)"):
//   reset_known    no output x or z from the first reset on, checked at every clock edge
//   reset_state    while RST_N is low: DAC switches open, SMP SEL LAT low, AZ RST high,
//                  FAST_Q follows FAST
//   codes_fast     every input of tests/cases/seq_codes.txt, back to back, fast mode
//   codes_lp       the first 16 inputs again in low-power mode (clock 10x slower)
//   clip           out-of-range inputs give 0 and 1023, no wrap (part of the input list)
//   eoc_once       one EOC a conversion, one clock wide, 32 clocks apart back to back
//   phases         every conversion: 2 sample clocks, RST falls at the falling edge of c = 1,
//                  then 10 x (copy, share, compare) with the right lines, SEL from the falling
//                  edge of share to the end of compare, LAT only in the second half of compare
//   exclusive      no two switches that must never close together do (checked every half clock)
//   mode_change    FAST changed mid-conversion: no EOC for it, one 32-clock slot in the idle
//                  state, the next code valid; both directions
//   reset_mid      RST_N pulled low mid-conversion: switches open at once, AZ high, FAST_Q
//                  loaded from FAST during reset, the first code after reset valid
// Final lines: "failures = N" and "unknown_outputs = N".

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real VREFN = 0.15;
    localparam real VREFP = 0.45;
    localparam real LSB   = (VREFP - VREFN) / 1024.0;

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, fast = 1'b1, d = 1'b0;
    logic [3:0] rd, wr, init;
    logic [5:0] sh;
    logic az, smp, sel, rst, lat, fast_q, eoc;
    logic [9:0] dout;

    sequencer dut (.clk, .rst_n, .start, .fast, .d, .rd, .wr, .init, .sh, .az, .smp, .sel, .rst,
                   .lat, .fast_q, .dout, .eoc);

    real tclk = 62.5;
    always #(tclk / 2.0) clk = ~clk;

    // ---- bookkeeping ----------------------------------------------------------------------------
    int fails_case;                      // failures inside the running case
    int failures = 0;
    int unknown_outputs = 0;
    int n_pass = 0, n_fail = 0;
    bit checking_x = 1'b0;               // set at the first reset
    bit check_seq = 1'b0;                // phase and exclusion checks on

    task automatic fail(input string msg);
        fails_case++;
        failures++;
        if (fails_case <= 5) $display("  miss at %0.1f ns: %s", $realtime, msg);
    endtask

    task automatic begin_case();
        fails_case = 0;
    endtask

    task automatic end_case(input string name);
        if (fails_case == 0) begin
            $display("CASE %s PASS", name);
            n_pass++;
        end else begin
            $display("CASE %s FAIL (%0d)", name, fails_case);
            n_fail++;
        end
    endtask

    function automatic int popc4(input logic [3:0] v);
        return v[0] + v[1] + v[2] + v[3];
    endfunction

    function automatic int idx4(input logic [3:0] v);
        for (int i = 0; i < 4; i++) if (v[i]) return i;
        return -1;
    endfunction

    // capacitors touched by the share lines
    function automatic logic [3:0] sh_caps(input logic [5:0] s);
        sh_caps = 4'b0000;
        if (s[0]) sh_caps |= 4'b0011;   // s01
        if (s[1]) sh_caps |= 4'b0101;   // s02
        if (s[2]) sh_caps |= 4'b1001;   // s03
        if (s[3]) sh_caps |= 4'b0110;   // s12
        if (s[4]) sh_caps |= 4'b1010;   // s13
        if (s[5]) sh_caps |= 4'b1100;   // s23
    endfunction

    function automatic int popc6(input logic [5:0] v);
        return v[0] + v[1] + v[2] + v[3] + v[4] + v[5];
    endfunction

    // ---- x / z watch ----------------------------------------------------------------------------
    wire [34:0] all_out = {rd, wr, init, sh, az, smp, sel, rst, lat, fast_q, eoc, dout};
    int x_case = 0;                      // unknown samples in the case running
    task automatic check_known();
        if (checking_x) begin
            for (int i = 0; i < 35; i++)
                if (all_out[i] !== 1'b0 && all_out[i] !== 1'b1) begin
                    unknown_outputs++;
                    x_case++;
                end
        end
    endtask
    always @(posedge clk) #1 check_known();
    always @(negedge clk) #1 check_known();

    // ---- exclusion: switches that must never close together ---------------------------------
    int excl_fail = 0;
    task automatic efail(input string msg);
        excl_fail++;
        if (excl_fail <= 5) $display("  exclusion miss at %0.1f ns: %s", $realtime, msg);
    endtask
    task automatic check_exclusive();
        logic [3:0] shc;
        shc = sh_caps(sh);
        if (popc4(rd) > 1)           efail("two read switches closed");
        if (popc4(wr) > 1)           efail("two write switches closed");
        if ((rd & wr) != 0)          efail("read and write of one capacitor");
        if ((init & wr) != 0)        efail("INIT with WR of one capacitor");
        if ((init & shc) != 0)       efail("INIT with a share of one capacitor");
        if ((wr & shc) != 0)         efail("WR with a share of one capacitor");
        if (popc6(sh) > 1)           efail("two share switches closed");
        if (smp && sel)              efail("SMP with SEL");
        if (smp && (wr != 0 || sh != 0)) efail("SMP with a DAC copy or share");
        if (az && (wr != 0 || sh != 0))  efail("AZ with a copy or share");
        if (lat && rst)              efail("LAT with RST");
    endtask
    always @(posedge clk) #0.5 if (checking_x && rst_n) check_exclusive();
    always @(negedge clk) #0.5 if (checking_x && rst_n) check_exclusive();

    // ---- ideal DAC and comparator ---------------------------------------------------------------
    real v[4];
    real vin = 0.3;                     // input applied to the bench
    real vin_s = 0.3;                   // input held by the comparator at the end of sampling
    always @(negedge smp) vin_s = vin;

    // act at each falling edge on the lines set at the rising edge
    always @(negedge clk) begin
        #0.2;
        if (rst_n) begin
            if (init[0]) v[0] = VREFP;
            if (init[1]) v[1] = VREFN;
            if (init[2]) v[2] = VREFP;
            if (init[3]) v[3] = VREFN;
            if (wr != 0 && popc4(rd) == 1 && popc4(wr) == 1) v[idx4(wr)] = v[idx4(rd)];
            if (popc6(sh) == 1) begin
                int a, b;
                logic [3:0] m;
                real s;
                m = sh_caps(sh);
                a = -1; b = -1;
                for (int i = 0; i < 4; i++) if (m[i]) begin if (a < 0) a = i; else b = i; end
                s = 0.5 * (v[a] + v[b]);
                v[a] = s;
                v[b] = s;
            end
            #0.2;
            if (lat && popc4(rd) == 1) d = (vin_s > v[idx4(rd)]);
        end
    end

    function automatic int ideal_code(input real x);
        int k;
        ideal_code = 0;
        for (k = 1; k < 1024; k++) if (x > VREFN + k * LSB) ideal_code = k;
    endfunction

    // ---- phase monitor ------------------------------------------------------------------------
    // Counts clocks from the edge at which SMP falls (m = 0 is copy of bit 9). Checks the lines
    // of each clock against the sequence, and that the sample phase before lasted two clocks with
    // RST falling at the falling edge of its second clock.
    int m = -1;                          // clock within the 30 bit clocks, -1 outside
    int samp_clocks = 0;                 // rising edges seen with SMP high in a row
    int phase_fail = 0;
    bit allow_cut = 1'b0;                // the bench aborts the conversion running
    logic [1:0] rst_neg = 2'b11;         // RST at the last two falling edges (bit 0 the latest)
    task automatic pfail(input string msg);
        phase_fail++;
        if (phase_fail <= 5) $display("  phase miss at %0.1f ns: %s", $realtime, msg);
    endtask
    bit edge_seen = 1'b0;                // a rising edge since RST_N rose: the reset state is over
    always @(negedge rst_n) begin
        m = -1;
        edge_seen = 1'b0;
    end
    always @(posedge clk) if (rst_n) edge_seen = 1'b1;

    always @(posedge clk) begin
        #1;
        if (check_seq && rst_n) begin
            if (smp) begin
                if (m >= 0 && m != 29) begin
                    if (allow_cut) allow_cut = 1'b0;
                    else pfail($sformatf("bit phases cut short at m = %0d", m));
                end
                m = -1;
                samp_clocks++;
                if (init != 4'b1111 || rd != 4'b0010 || wr != 0 || sh != 0 || !az || sel || lat)
                    pfail("sample state lines");
                if (!rst) pfail("RST low at the start of a sample clock");
            end else begin
                if (m < 0) begin
                    if (samp_clocks < 2) pfail($sformatf("sample lasted %0d clocks", samp_clocks));
                    if (rst_neg != 2'b10) pfail("RST did not fall at the falling edge of c = 1");
                    m = 0;
                end else m++;
                samp_clocks = 0;
                if (m > 29) pfail("more than 30 bit clocks");
                if (az || rst || init != 0) pfail("AZ, RST or INIT high in a bit clock");
                if (lat) pfail("LAT high in the first half of a clock");
                case (m % 3)
                    0: if (popc4(rd) != 1 || popc4(wr) != 1 || sh != 0 || sel)
                           pfail($sformatf("copy lines at m = %0d", m));
                    1: if (popc4(rd) != 1 || wr != 0 || popc6(sh) != 1 || sel ||
                           (sh_caps(sh) & rd) == 0)
                           pfail($sformatf("share lines at m = %0d", m));
                    default: if (popc4(rd) != 1 || wr != 0 || popc6(sh) != 1 || !sel ||
                                 (sh_caps(sh) & rd) == 0)
                           pfail($sformatf("compare lines at m = %0d", m));
                endcase
            end
        end
    end

    // RST must still be high at the quarter of the second sample clock and low at three quarters
    always @(negedge clk) begin
        #1;
        if (check_seq && rst_n && edge_seen) begin
            rst_neg = {rst_neg[0], rst};
            if (!smp) begin
                if ((m % 3 == 2) && !lat) pfail($sformatf("no LAT in the second half of compare m = %0d", m));
                if ((m % 3 != 2) && lat) pfail($sformatf("LAT outside compare m = %0d", m));
                if (rst) pfail("RST high in a bit clock");
                if ((m % 3 == 0) && sel) pfail($sformatf("SEL high in the second half of copy m = %0d", m));
                if ((m % 3 != 0) && !sel) pfail($sformatf("SEL low in the second half of share or compare m = %0d", m));
            end
            if (smp && lat) pfail("LAT in a sample clock");
        end
    end

    // ---- EOC monitor ---------------------------------------------------------------------------
    int eoc_count = 0;
    int eoc_fail = 0;
    bit eoc_prev = 1'b0;
    int last_eoc_clk = -1000;
    int clk_count = 0;
    int codes[$];
    always @(posedge clk) begin
        clk_count++;
        #1;
        if (rst_n && eoc) begin
            if (eoc_prev) eoc_fail++;
            eoc_count++;
            codes.push_back(dout);
            last_eoc_clk = clk_count;
        end
        eoc_prev = eoc;
    end

    // ---- stimulus helpers ---------------------------------------------------------------------------
    task automatic wait_clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Run back-to-back conversions of the inputs in vals, START held high. The input of conversion
    // i is applied before its sample clocks end. The codes, in order of EOC, go to got.
    real vals[$];
    int got[$];
    task automatic run_list();
        int n0;
        int prev;
        got.delete();
        @(negedge clk);
        // wait for the idle sample state
        while (!smp) @(negedge clk);
        n0 = eoc_count;
        vin = vals[0];
        start = 1'b1;
        for (int i = 0; i < vals.size(); i++) begin
            // wait for this conversion's end
            prev = eoc_count;
            while (eoc_count == prev) begin
                @(posedge clk);
                #2;
                // apply the next input once this conversion's sample phase is over
                if (!smp && i + 1 < vals.size()) vin = vals[i + 1];
            end
        end
        start = 1'b0;
        for (int i = n0; i < eoc_count; i++) got.push_back(codes[i]);
    endtask

    // ---- input list ------------------------------------------------------------------------------
    string names[$];
    real   inputs[$];
    task automatic read_inputs();
        int fd, r;
        string line, nm;
        real x;
        fd = $fopen("../tests/cases/seq_codes.txt", "r");
        if (fd == 0) fd = $fopen("tests/cases/seq_codes.txt", "r");
        if (fd == 0) begin
            $display("cannot open tests/cases/seq_codes.txt");
            failures++;
            return;
        end
        while (!$feof(fd)) begin
            r = $fgets(line, fd);
            if (r > 0 && line.len() > 1 && line.substr(0, 0) != "#") begin
                r = $sscanf(line, "%s %f", nm, x);
                if (r == 2) begin
                    names.push_back(nm);
                    inputs.push_back(x);
                end else begin
                    $display("unparsed input line: %s", line);
                    failures++;
                end
            end
        end
        $fclose(fd);
    endtask

    // ---- the cases -------------------------------------------------------------------------------
    int t_eoc_a, t_eoc_b, n_before, idle_clocks;

    initial begin
        read_inputs();
        if (inputs.size() == 0) begin
            $display("no inputs");
            $display("failures = %0d", failures + 1);
            $display("unknown_outputs = %0d", unknown_outputs);
            $display("0 passed, 1 failed");
            $finish;
        end

        // ---- reset_known and reset_state ---------------------------------------------------------
        #20;
        begin_case();
        rst_n = 1'b0;
        #1;
        checking_x = 1'b1;
        check_known();
        for (int k = 0; k < 4; k++) begin
            fast = k[0];
            #3;
            if (fast_q !== fast) fail("FAST_Q does not follow FAST in reset");
            if (rd !== 0 || wr !== 0 || init !== 0 || sh !== 0) fail("DAC switch closed in reset");
            if (smp !== 0 || sel !== 0 || lat !== 0) fail("SMP, SEL or LAT high in reset");
            if (az !== 1 || rst !== 1) fail("AZ or RST low in reset");
            if (eoc !== 0) fail("EOC high in reset");
            #200;
        end
        fast = 1'b1;
        #500;
        end_case("reset_state");
        @(negedge clk);
        rst_n = 1'b1;
        check_seq = 1'b1;
        wait_clocks(4);

        // ---- codes_fast, clip, eoc_once ---------------------------------------------------------
        begin_case();
        x_case = 0;
        vals = inputs;
        run_list();
        if (got.size() != vals.size()) fail($sformatf("%0d codes for %0d inputs", got.size(), vals.size()));
        for (int i = 0; i < vals.size() && i < got.size(); i++)
            if (got[i] != ideal_code(vals[i]))
                fail($sformatf("%s: VIN %.6f code %0d, ideal %0d", names[i], vals[i], got[i], ideal_code(vals[i])));
        end_case("codes_fast");

        begin_case();
        for (int i = 0; i < names.size() && i < got.size(); i++) begin
            if (names[i] == "below" || names[i] == "at_vrefn")
                if (got[i] != 0) fail($sformatf("%s gave %0d, not 0", names[i], got[i]));
            if (names[i] == "above" || names[i] == "at_vrefp")
                if (got[i] != 1023) fail($sformatf("%s gave %0d, not 1023", names[i], got[i]));
        end
        end_case("clip");

        // eoc_once: the EOC count over a back-to-back run equals the conversions, 32 clocks apart
        begin_case();
        begin
            int c0, e0, e1;
            wait_clocks(40);
            @(negedge clk);
            vin = 0.3;
            c0 = eoc_count;
            start = 1'b1;
            @(posedge eoc);
            e0 = clk_count;
            @(posedge clk);
            for (int k = 0; k < 3; k++) begin
                // the fourth conversion starts at the third EOC: START falls in it
                if (k == 2) begin
                    @(negedge clk);
                    start = 1'b0;
                end
                @(posedge eoc);
                e1 = clk_count;
                if (e1 - e0 != 32) fail($sformatf("EOC %0d clocks after the last", e1 - e0));
                e0 = e1;
                @(posedge clk);
            end
            wait_clocks(40);
            if (eoc_count - c0 != 4) fail($sformatf("%0d EOC for 4 conversions", eoc_count - c0));
            if (eoc_fail != 0) fail("an EOC was wider than one clock");
        end
        end_case("eoc_once");

        // ---- codes_lp -----------------------------------------------------------------------------
        begin_case();
        @(negedge clk);
        fast = 1'b0;
        tclk = 625.0;
        wait_clocks(40);                    // mode change from idle spends one slot
        if (fast_q !== 1'b0) fail("FAST_Q not low in low-power mode");
        vals.delete();
        for (int i = 0; i < 16; i++) vals.push_back(inputs[i]);
        run_list();
        if (got.size() != vals.size()) fail($sformatf("%0d codes for %0d inputs", got.size(), vals.size()));
        for (int i = 0; i < vals.size() && i < got.size(); i++)
            if (got[i] != ideal_code(vals[i]))
                fail($sformatf("%s: code %0d, ideal %0d", names[i], got[i], ideal_code(vals[i])));
        end_case("codes_lp");

        // ---- mode_change: both directions -------------------------------------------------------------
        begin_case();
        for (int dir = 0; dir < 2; dir++) begin
            int c0, clk_chg, clk_next, first_code;
            real newt;
            wait_clocks(40);
            @(negedge clk);
            vin = VREFN + 300.4 * LSB;
            c0 = eoc_count;
            start = 1'b1;
            wait_clocks(12);                // mid-conversion
            @(negedge clk);
            allow_cut = 1'b1;
            fast = ~fast;
            newt = fast ? 62.5 : 625.0;
            tclk = newt;
            clk_chg = clk_count;
            // the synchronised change is seen at the second rising edge; the conversion stops
            wait_clocks(3);
            #2;
            if (fast_q !== fast) fail("FAST_Q did not follow FAST within two clocks");
            if (!smp || !az) fail("not in the idle state after the abort");
            // idle until the next conversion leaves its sample clocks
            idle_clocks = 0;
            while (smp) begin
                @(posedge clk);
                #2;
                idle_clocks++;
            end
            // 1 clock already counted above (the abort edge); sample state: 32 settle + 2 sample
            if (idle_clocks + 1 != 34)
                fail($sformatf("idle after the abort lasted %0d clocks, not 34", idle_clocks + 1));
            vin = VREFN + 700.6 * LSB;      // changed after sampling: must not affect this code
            @(posedge eoc);
            #2;
            if (eoc_count - c0 != 1) fail($sformatf("%0d EOC around the aborted conversion, 1 expected", eoc_count - c0));
            first_code = dout;
            if (first_code != 300) fail($sformatf("code after abort %0d, ideal 300", first_code));
            @(negedge clk);
            start = 1'b0;
        end
        end_case("mode_change");

        // ---- reset_mid ----------------------------------------------------------------------------------
        begin_case();
        begin
            int c0;
            wait_clocks(40);
            @(negedge clk);
            vin = VREFN + 123.7 * LSB;
            c0 = eoc_count;
            start = 1'b1;
            wait_clocks(15);
            #(tclk / 4.0);
            rst_n = 1'b0;
            #1;
            if (rd !== 0 || wr !== 0 || init !== 0 || sh !== 0) fail("DAC switch closed after RST_N fell");
            if (az !== 1 || rst !== 1 || smp !== 0 || sel !== 0 || lat !== 0) fail("analog lines after RST_N fell");
            // mode changed while in reset: FAST_Q loads it at once
            fast = ~fast;
            tclk = fast ? 62.5 : 625.0;
            #3;
            if (fast_q !== fast) fail("FAST_Q not loaded from FAST during reset");
            #5000;
            @(negedge clk);
            rst_n = 1'b1;
            @(posedge eoc);
            #2;
            if (eoc_count - c0 != 1) fail($sformatf("%0d EOC around the reset, 1 expected", eoc_count - c0));
            if (dout != 123) fail($sformatf("first code after reset %0d, ideal 123", dout));
            if (fast_q !== fast) fail("FAST_Q lost after reset");
            @(negedge clk);
            start = 1'b0;
            wait_clocks(4);
        end
        end_case("reset_mid");

        // ---- sequence-wide cases ---------------------------------------------------------------------------
        begin_case();
        if (phase_fail != 0) fail($sformatf("%0d phase misses", phase_fail));
        end_case("phases");
        begin_case();
        if (excl_fail != 0) fail($sformatf("%0d exclusion misses", excl_fail));
        end_case("exclusive");
        begin_case();
        if (unknown_outputs != 0) fail($sformatf("%0d unknown output samples", unknown_outputs));
        end_case("reset_known");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    // a bench that hangs is a failure
    initial begin
        #20ms;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end

endmodule
