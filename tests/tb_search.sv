`timescale 1ns/1fs

module tb_search;

    localparam real REF_HALF = 15.625;
    localparam int  NORMAL_CYCLES = 3395;
    localparam int  SHORT_CYCLES = 21;

    logic        refclk = 1'b0;
    logic        en = 1'b0;
    logic        fdiv = 1'b0;
    logic        ovr = 1'b0;
    logic        short_window = 1'b0;
    logic [12:0] target = 13'd4900;
    logic [4:0]  code_ovr = 5'd0;

    logic [4:0]  code;
    logic        done;
    logic [12:0] count;
    logic        decided;
    logic        window;

    search dut (
        .refclk, .en, .fdiv, .target, .ovr, .code_ovr, .short_window,
        .code, .done, .count, .decided, .window
    );

    int passed = 0;
    int failed = 0;

    // vco in Hz, geometric from 2.72 GHz at code 0 to 2.18 GHz at code 31
    real f_vco [0:31];
    initial
        for (int c = 0; c < 32; c++)
            f_vco[c] = 2.72e9 * ((2.18 / 2.72) ** (c / 31.0));

    always #(REF_HALF) refclk = ~refclk;

    // fdiv runs only while the vco is enabled; skew shifts its phase once
    real skew = 0.0;
    always begin
        if (!en)
            @(posedge en);

        // an unknown code would give a zero delay and hang the run
        if ($isunknown(code))
            #(8.0e9 / f_vco[16]);
        else
            #(8.0e9 / f_vco[code] + skew);
        skew = 0.0;
        if (en)
            fdiv = ~fdiv;
    end

    // no output may be unknown once en has risen
    bit watching = 1'b0;
    int unknown_seen = 0;
    always @(code, done, posedge refclk)
        if (watching && ((^{code, done}) === 1'bx)) begin
            if (unknown_seen == 0)
                $display("unknown output at %0t ns: code=%b done=%b", $realtime, code, done);
            unknown_seen++;
        end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    function automatic real target_hz(input int counts, input bit short);
        // one 6-cycle short window lasts 187.5 ns of fdiv at f/16
        return short ? counts * 16.0 / 187.5e-9 : counts * 32.0e6 / 64.0;
    endfunction

    function automatic int nearest_code(input real f);
        int best = 0;
        for (int c = 1; c < 32; c++)
            if ((f_vco[c] - f) ** 2 < (f_vco[best] - f) ** 2)
                best = c;
        return best;
    endfunction

    // distance from the target in steps of the pair that brackets it
    function automatic real residual_steps(input int c, input real f);
        int low = 0;
        while (low < 30 && f_vco[low + 1] > f)
            low++;
        return ((f_vco[c] > f) ? f_vco[c] - f : f - f_vco[c]) / (f_vco[low] - f_vco[low + 1]);
    endfunction

    function automatic int target_counts(input int c, input real fraction);
        // fraction of the step below code c
        real f = f_vco[c] - fraction * (f_vco[c] - f_vco[c + 1]);
        return $rtoi(f * 64.0 / 32.0e6 + 0.5);
    endfunction

    task automatic enable_after_edge();
        @(posedge refclk);
        #1 en = 1'b1;
    endtask

    // counts refclk edges from en until done, or gives up
    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (cycles < limit) begin
            @(posedge refclk);
            cycles++;
            #0.5;
            if (done)
                return;
        end
        cycles = -1;
    endtask

    task automatic disable_search(input int cycles);
        en = 1'b0;
        repeat (cycles) @(posedge refclk);
    endtask

    task automatic start_search(input int counts, input bit short, input real phase);
        disable_search(4);
        short_window = short;
        target = counts;
        skew = phase;
        enable_after_edge();
    endtask

    task automatic in_band(input int c, input real fraction, input real phase);
        int counts, cycles, nearest;
        real f, residual;
        counts = target_counts(c, fraction);
        f = target_hz(counts, 1'b0);
        nearest = nearest_code(f);
        start_search(counts, 1'b0, phase);
        wait_done(NORMAL_CYCLES + 100, cycles);
        residual = residual_steps(code, f);
        $display("      target %0d (%.2f MHz): code %0d, nearest %0d, residual %.3f step, %0d cycles",
                 counts, f / 1e6, code, nearest, residual, cycles);
        check(code == nearest && residual <= 0.6 && cycles == NORMAL_CYCLES,
              $sformatf("in band, target %0d ends on nearest code %0d", counts, nearest));
    endtask

    initial begin
        #20ms;
        failed++;
        $display("FAIL  watchdog, the run passed 20 ms");
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $fatal(1);
    end

    int cycle = 0;
    bit log_changes = 1'b0;
    always @(posedge refclk)
        cycle++;
    always @(code)
        if (log_changes && en)
            $display("      code %0d at refclk cycle %0d", code, cycle);

    int cycles, first_code, counts;
    real worst, residual, f;
    int misses;

    initial begin
        repeat (3) @(posedge refclk);

        // reset test on the first search after power-up
        watching = 1'b1;
        start_search(target_counts(12, 0.4), 1'b0, 0.37);
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(unknown_seen == 0 && cycles == NORMAL_CYCLES,
              $sformatf("reset test, no unknown output from en to done (%0d seen)", unknown_seen));

        // normal mode across the band
        in_band(1, 0.30, 0.0);
        in_band(5, 0.70, 1.3);
        in_band(10, 0.45, 2.9);
        in_band(16, 0.20, 0.6);
        in_band(22, 0.60, 4.1);
        in_band(27, 0.35, 1.7);
        in_band(29, 0.80, 3.3);
        in_band(30, 0.50, 0.2);

        // low end of the band in one-count steps with the fdiv phase moved
        worst = 0.0;
        misses = 0;
        for (int k = 0; k < 40; k++) begin
            counts = target_counts(28, 0.0) - k;
            f = target_hz(counts, 1'b0);
            start_search(counts, 1'b0, 0.173 * k);
            wait_done(NORMAL_CYCLES + 100, cycles);
            residual = residual_steps(code, f);
            if (residual > worst)
                worst = residual;
            if (code != nearest_code(f))
                misses++;
        end
        $display("      sweep: worst residual %.3f step, %0d of 40 not on the nearest code", worst, misses);
        check(worst <= 0.6, "sweep of 40 targets near the low end, residual within 0.6 step");

        // outside the band
        start_search($rtoi(2.90e9 * 2.0e-6), 1'b0, 0.8);
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(code == 5'd0 && done, $sformatf("target above f(0) ends on code 0 (code %0d)", code));
        start_search($rtoi(2.00e9 * 2.0e-6), 1'b0, 2.2);
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(code == 5'd31 && done, $sformatf("target below f(31) ends on code 31 (code %0d)", code));

        // override takes effect at once and a full search follows its release
        start_search(target_counts(8, 0.3), 1'b0, 0.0);
        repeat (50) @(posedge refclk);
        code_ovr = 5'd5;
        ovr = 1'b1;
        #1;
        first_code = code;
        repeat (100) @(posedge refclk);
        #1;
        check(first_code == 5 && code == 5 && !done,
              $sformatf("override drives code_ovr with done low (code %0d)", code));
        ovr = 1'b0;
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(code == nearest_code(target_hz(target, 1'b0)) && cycles == NORMAL_CYCLES,
              $sformatf("override released, full search in %0d cycles ends on code %0d", cycles, code));

        // override pulse mid-search discards the earlier decisions
        start_search(target_counts(3, 0.4), 1'b0, 1.1);
        repeat (1500) @(posedge refclk);
        ovr = 1'b1;
        target = target_counts(25, 0.3);
        repeat (5) @(posedge refclk);
        #1 ovr = 1'b0;
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(code == nearest_code(target_hz(target, 1'b0)) && cycles == NORMAL_CYCLES,
              $sformatf("override pulse restarts the search (%0d cycles, code %0d)", cycles, code));

        // en dropped mid-search
        start_search(target_counts(20, 0.5), 1'b0, 2.5);
        repeat (2000) @(posedge refclk);
        #1 en = 1'b0;
        #1;
        check(code == 5'd16 && !done, $sformatf("en low returns code %0d to 16 with done low", code));
        repeat (10) @(posedge refclk);
        target = target_counts(6, 0.25);
        enable_after_edge();
        wait_done(NORMAL_CYCLES + 100, cycles);
        check(code == nearest_code(target_hz(target, 1'b0)) && cycles == NORMAL_CYCLES,
              $sformatf("en raised again, fresh search in %0d cycles ends on code %0d", cycles, code));

        // short window, outside the band at both ends
        disable_search(4);
        log_changes = 1'b1;
        short_window = 1'b1;
        target = 13'd36;
        enable_after_edge();
        cycle = 0;
        wait_done(100, cycles);
        $display("      short window, target 36: code %0d after %0d refclk cycles", code, cycles);
        check(code == 5'd0 && cycles > 0 && cycles <= SHORT_CYCLES,
              $sformatf("short window above the band ends on code 0 within 21 cycles (%0d)", cycles));

        disable_search(4);
        target = 13'd22;
        enable_after_edge();
        cycle = 0;
        wait_done(100, cycles);
        $display("      short window, target 22: code %0d after %0d refclk cycles", code, cycles);
        check(code == 5'd31 && cycles > 0 && cycles <= SHORT_CYCLES,
              $sformatf("short window below the band ends on code 31 within 21 cycles (%0d)", cycles));

        // short window inside the band: about 28.4 counts at code 16 and 26.9 at code 24
        disable_search(4);
        target = 13'd27;
        skew = 1.9;
        enable_after_edge();
        cycle = 0;
        wait_done(100, cycles);
        log_changes = 1'b0;
        check(code == 5'd16 && cycles == SHORT_CYCLES,
              $sformatf("short window, target 27 ends on code 16 (code %0d after %0d cycles)", code, cycles));

        check(unknown_seen == 0, $sformatf("no unknown output in any case after the first en (%0d seen)", unknown_seen));

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
