`timescale 1ns/1ps

module logic_only_tb;

    localparam realtime REFCLK_HALF = 1250.35;
    localparam realtime GAP_LIMIT   = 32.0 * REFCLK_HALF + 150.0;
    localparam realtime SLEEP_HOLD  = 5200.0;
    localparam realtime WAKE_LIMIT  = 7700.0;

    logic        clk = 1'b0;
    logic        clk_run = 1'b1;
    logic        clk_halted = 1'b0;
    logic        refclk = 1'b0;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    logic        sleep;
    logic [15:0] qc;
    logic        done;
    logic        ready;
    logic [15:0] q;
    logic [15:0] row;
    logic        go;
    logic        rd;
    logic        wr;
    logic        wb;
    logic [15:0] dc;

    hilgem_ctrl dut (.*);

    logic_only_core #(.REFRESH_LIMIT(GAP_LIMIT)) core (
        .row  (row),
        .go   (go),
        .rd   (rd),
        .wr   (wr),
        .wb   (wb),
        .dc   (dc),
        .qc   (qc),
        .done (done)
    );

    integer failures = 0;
    integer checks = 0;
    integer unknown_outputs = 0;
    integer accepted = 0;
    integer repeats = 0;
    integer ticks = 0;
    integer clk_refreshes = 0;
    integer clock_stops = 0;
    integer rises = 0;
    integer rule_checks = 0;
    integer low_run = 0;
    integer segment_ticks = 0;
    integer segment_refreshes = 0;
    realtime last_tick = 0.0;
    realtime longest_latency = 0.0;
    realtime sleep_fell = 0.0;
    realtime clk_restarted = 0.0;
    realtime woken;
    realtime longest_wake = 0.0;
    realtime pulse_end = -1.0;
    realtime longest_pulse_asleep = 0.0;

    logic        check_unknown = 1'b0;
    logic        awake_phase = 1'b0;
    logic        traffic_on = 1'b0;
    logic        traffic_idle = 1'b1;
    logic        writes_only = 1'b0;
    logic        read_pending = 1'b0;
    logic [15:0] read_expected;
    logic [3:0]  read_row;
    logic [15:0] model [16];

    // host rule state: CLK rises with SLEEP low since it last fell, the earliest CLK stop, and
    // SLEEP at the last two CLK rises
    integer      low_rises = 0;
    realtime     stop_after = 0.0;
    logic        sleep_last = 1'b1;
    logic        sleep_before = 1'b1;

    initial
        for (int r = 0; r < 16; r++)
            model[r] = 16'd0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("%t tb: %s", $realtime, message);
    endtask

    function automatic logic [15:0] checker_pattern(input integer r, input logic inverse);
        checker_pattern = (r[0] ^ inverse) ? 16'hAAAA : 16'h5555;
    endfunction

    // clocks
    initial begin
        #10;
        forever begin
            wait (clk_run);
            if (clk_halted)
                clk_restarted = $realtime;
            clk_halted = 1'b0;
            clk = 1'b1;
            rises++;
            #10 clk = 1'b0;
            #10;
            if (!clk_run) begin
                clk_halted = 1'b1;
                clock_stops++;
                check_stop();
            end
        end
    end

    // reset is released while refclk is high, so the first refclk edge after it is a falling
    // one. refclk drifts slowly against clk to cover every phase.
    initial begin
        #97;
        forever begin
            refclk = 1'b1;
            #(REFCLK_HALF);
            refclk = 1'b0;
            #(REFCLK_HALF);
        end
    end

    task automatic start_clock;
        clk_run = 1'b1;
    endtask

    task automatic stop_clock;
        clk_run = 1'b0;
        wait (clk_halted);
    endtask

    // host rule: CLK may stop only while fewer than three rises have seen SLEEP low, and from
    // 5.2 us after SLEEP rose in the awake or waking mode
    task automatic check_stop;
        rule_checks++;
        if (low_rises >= 3)
            fail("CLK stopped after three rises with SLEEP low");
        if ($realtime < stop_after)
            fail($sformatf("CLK stopped %0.1f ns before the sleep rule allows", stop_after - $realtime));
    endtask

    always @(negedge sleep)
        sleep_fell = $realtime;

    always @(posedge sleep)
        if (rst_n === 1'b1 && low_rises >= 3)
            stop_after = $realtime + SLEEP_HOLD;

    always @(posedge rst_n) begin
        low_rises    = sleep ? 0 : 3;
        sleep_last   = 1'b1;
        sleep_before = 1'b1;
        if (sleep)
            stop_after = $realtime + SLEEP_HOLD;
    end

    // host accesses, presented again until READY is high at the rise
    task automatic present(input logic write, input logic [3:0] address, input logic [15:0] data);
        ce = 1'b1;
        we = write;
        a  = address;
        d  = data;
    endtask

    task automatic wait_accept;
        @(posedge clk);
        while (!ready) begin
            repeats++;
            @(posedge clk);
        end
    endtask

    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        present(write, address, data);
        wait_accept();
    endtask

    task automatic idle(input integer edges);
        @(negedge clk);
        ce = 1'b0;
        repeat (edges) @(posedge clk);
    endtask

    task automatic wait_ready;
        @(posedge clk);
        while (!ready) @(posedge clk);
    endtask

    initial
        forever begin
            wait (traffic_on);
            traffic_idle = 1'b0;
            while (traffic_on)
                access(writes_only || $urandom_range(1, 0), $urandom_range(15, 0), $urandom);
            @(negedge clk);
            ce = 1'b0;
            traffic_idle = 1'b1;
        end

    task automatic traffic_off;
        traffic_on = 1'b0;
        wait (traffic_idle);
    endtask

    // reference model, a read checked at the next rise with READY high
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (read_pending && ready) begin
                checks++;
                if (q !== read_expected)
                    fail($sformatf("row %0d read %h, expected %h", read_row, q, read_expected));
                read_pending = 1'b0;
            end

            if (ce && ready) begin
                accepted++;
                if (we)
                    model[a] = d;
                else begin
                    read_pending  = 1'b1;
                    read_expected = model[a];
                    read_row      = a;
                end
            end

            // READY is low while SLEEP was high two rises earlier
            checks++;
            if (sleep_before && ready)
                fail("READY high although SLEEP was high two rises earlier");
            sleep_before = sleep_last;
            sleep_last   = sleep;
            low_rises    = sleep ? 0 : (low_rises < 1000 ? low_rises + 1 : low_rises);

            low_run = ready ? 0 : low_run + 1;
            if (awake_phase && $realtime - sleep_fell > WAKE_LIMIT
                && $realtime - clk_restarted > WAKE_LIMIT) begin
                checks++;
                if (low_run > 5)
                    fail("READY low at six rises in a row while awake");
            end

            // the asleep mode seen in the clk domain after a short SLEEP pulse
            if (pulse_end >= 0.0 && dut.asleep_seen && $realtime - pulse_end > longest_pulse_asleep)
                longest_pulse_asleep = $realtime - pulse_end;

            if (dut.start_refresh) begin
                clk_refreshes++;
                checks++;
                if (ready)
                    fail("awake refresh started at a rise with READY high");
                if (!core.settling && $realtime - last_tick > longest_latency)
                    longest_latency = $realtime - last_tick;
            end
        end

    always @(posedge refclk)
        if (rst_n === 1'b1) begin
            ticks++;
            last_tick = $realtime;
        end

    // the two domains never hold the core together
    always @(dut.go_access or dut.go_refresh or dut.access_row or dut.rd_access or dut.wr_access
             or dut.refresh_active) begin
        #0.001;
        checks++;
        if ((dut.go_refresh || dut.refresh_active)
            && (dut.go_access || dut.access_row != 16'd0 || dut.rd_access || dut.wr_access))
            fail("both domains hold the core");
    end

    // q holds except at the end of a read
    always @(q)
        if (rst_n === 1'b1 && !(rd && !wr))
            fail("q changed outside a read cycle");

    always @(clk or go or ready or row or rd or wr or wb or dc or q)
        if (check_unknown && ^{ready, q, row, go, rd, wr, wb, dc} === 1'bx)
            unknown_outputs++;

    // SLEEP rise to CLK stop and SLEEP fall to READY, as the host rule allows
    task automatic enter_sleep(input logic stop);
        awake_phase = 1'b0;
        sleep = 1'b1;
        if (stop) begin
            #(SLEEP_HOLD);
            stop_clock();
        end
    endtask

    task automatic wake_up(input real clock_lead);
        if (clock_lead >= 0.0) begin
            start_clock();
            #(clock_lead);
            sleep = 1'b0;
        end else begin
            sleep = 1'b0;
            #(-clock_lead);
            start_clock();
        end
        wait_ready();
        woken = $realtime - (clk_restarted > sleep_fell ? clk_restarted : sleep_fell);
        checks++;
        if (woken > WAKE_LIMIT)
            fail($sformatf("READY rose %0.1f ns after SLEEP fell with CLK running", woken));
        if (woken > longest_wake)
            longest_wake = woken;
        repeat (2) @(posedge clk);
        awake_phase = 1'b1;
    endtask

    // SLEEP edges around refclk edges, offsets from a rising edge (-1250 to 1250 ns)
    task automatic sleep_cycle(input real raise_offset, input real lower_offset,
                               input integer periods, input logic stop, input real clock_lead);
        @(posedge refclk);
        #(2 * REFCLK_HALF + raise_offset);
        fork
            enter_sleep(stop);
            begin
                repeat (periods) @(posedge refclk);
                #(2 * REFCLK_HALF + lower_offset);
            end
        join
        wake_up(clock_lead);
        repeat ($urandom_range(3, 1)) @(posedge refclk);
    endtask

    // ticks and refreshes agree between warm resets
    task automatic check_segment;
        checks++;
        if (core.refreshes - segment_refreshes != ticks - segment_ticks)
            fail($sformatf("%0d refreshes for %0d refclk edges", core.refreshes - segment_refreshes,
                           ticks - segment_ticks));
    endtask

    event released;

    always @(released) begin
        repeat (3) @(posedge refclk);
        #300;
        core.settle();
        segment_ticks     = ticks;
        segment_refreshes = core.refreshes;
    end

    // stopped sleep, then a warm reset with CLK stopped and SLEEP high
    task automatic warm_reset(input logic high_phase);
        @(negedge refclk);
        #300;
        check_segment();
        rst_n = 1'b0;
        #(high_phase ? 1400.0 : 100.0);
        rst_n = 1'b1;
        read_pending = 1'b0;
        core.warm_reset();
        -> released;
    endtask

    task automatic write_all(input logic inverse);
        for (int r = 0; r < 16; r++)
            access(1'b1, r, checker_pattern(r, inverse));
        for (int r = 0; r < 16; r++)
            access(1'b0, r, 16'd0);
        idle(1);
    endtask

    real raise_offsets [] = '{-1245.0, -1100.0, -900.0, -700.0, -500.0, -300.0, -100.0, -20.0,
                              -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0, 100.0,
                              300.0, 500.0, 700.0, 900.0, 1100.0, 1245.0};
    integer wake_rises [] = '{1, 2, 3, 4, 5, 6, 8, 20, 100, 300};
    integer target;

    initial begin
        // reset with unknown inputs
        ce    = 1'bx;
        we    = 1'bx;
        a     = 4'bx;
        d     = 16'bx;
        sleep = 1'bx;
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        #2;
        check_unknown = 1'b1;
        #200;
        ce    = 1'b0;
        we    = 1'b0;
        a     = 4'd0;
        d     = 16'd0;
        sleep = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        core.restart_rows();
        wait_ready();
        awake_phase = 1'b1;

        // checkerboard and inverse, awake, ticks landing anywhere
        for (int pass = 0; pass < 6; pass++) begin
            for (int r = 0; r < 16; r++)
                access(1'b1, r, checker_pattern(r, pass[0]));
            for (int k = 0; k < 240; k++)
                access(1'b0, k % 16, 16'd0);
        end
        idle(2);

        // go to done from 3 to 30 ns under random traffic
        traffic_on = 1'b1;
        for (int step = 0; step <= 54; step++) begin
            core.done_min_ns = 3.0 + 0.5 * step;
            core.done_max_ns = core.done_min_ns;
            #7000;
        end
        core.done_min_ns = 3.0;
        core.done_max_ns = 30.0;

        // sleep edges swept around refclk edges, CLK stopped as soon as the rule allows
        foreach (raise_offsets[i])
            sleep_cycle(raise_offsets[i], raise_offsets[(i * 7 + 3) % raise_offsets.size()],
                        3 + i % 4, 1'b1, (i % 3 == 2) ? -150.0 - 37 * i : 20.0 + 37 * (i % 5));

        // CLK left running while asleep, and sleep pulses shorter than a refclk period
        sleep_cycle(-100.0, 600.0, 3, 1'b0, 40.0);
        sleep_cycle(10.0, -5.0, 2, 1'b0, 40.0);
        for (int i = 0; i < 8; i++) begin
            @(posedge refclk);
            #(300.0 + 300.0 * i);
            awake_phase = 1'b0;
            sleep = 1'b1;
            #(50.0 + 300.0 * i);
            sleep = 1'b0;
            pulse_end = $realtime;
            repeat (4) @(posedge refclk);
            pulse_end = -1.0;
            awake_phase = 1'b1;
        end

        // tick just before sleep, then sleep just before a tick during writes
        sleep_cycle(10.0, 200.0, 4, 1'b1, 20.0);
        writes_only = 1'b1;
        sleep_cycle(-5.0, -300.0, 3, 1'b1, 60.0);
        writes_only = 1'b0;

        // SLEEP lowered after a stopped sleep with CLK restarted 2 ns before, and raised again
        // 0 to 7.5 us after the next refclk fall; CLK stops 5.2 us after the re-raise
        enter_sleep(1'b1);
        for (int step = 0; step <= 750; step++) begin
            @(posedge refclk);
            #((step * 397) % 2500);
            start_clock();
            #2;
            sleep = 1'b0;
            @(negedge refclk);
            #(10.0 * step);
            enter_sleep(1'b1);
            repeat (2) @(posedge refclk);
        end

        // writes presented while CLK is stopped, CLK restarted 2 ns before SLEEP falls, at
        // phases across a refclk period
        writes_only = 1'b1;
        for (int step = 0; step < 100; step++) begin
            @(posedge refclk);
            #(25.0 * step + 3.0);
            wake_up(2.0);
            #1000;
            enter_sleep(1'b1);
            @(posedge refclk);
        end
        writes_only = 1'b0;

        // CLK restarted for one to 300 rises after SLEEP fell with CLK stopped. After three
        // rises the macro is waking, so SLEEP is raised again and CLK runs 5.2 us.
        foreach (wake_rises[i])
            for (int phase = 0; phase < 4; phase++) begin
                @(posedge refclk);
                #(650.0 * phase + 31.0 * i);
                sleep = 1'b0;
                #(37.0 + 400.0 * phase);
                target = rises + wake_rises[i];
                start_clock();
                wait (rises == target);
                if (wake_rises[i] < 3) begin
                    stop_clock();
                    repeat (2) @(posedge refclk);
                    if (phase[0]) begin
                        // the count of rises with SLEEP low restarts only at a rise with SLEEP high
                        sleep = 1'b1;
                        #(200.0 * phase);
                        target = rises + 2;
                        start_clock();
                        wait (rises == target);
                        stop_clock();
                    end else begin
                        wake_up(-50.0);
                        #500;
                        enter_sleep(1'b1);
                    end
                end else begin
                    #1;
                    enter_sleep(1'b1);
                end
                repeat (2) @(posedge refclk);
            end

        // warm reset with CLK stopped and SLEEP high, then CLK restarted 0 to 7.5 us after the
        // release, with and without a write presented at the first rise
        wake_up(20.0);
        traffic_off();
        for (int step = 0; step <= 100; step++)
            for (int presented = 0; presented < 2; presented++) begin
                enter_sleep(1'b1);
                warm_reset(step % 2);
                #(75.0 * step);
                if (presented)
                    present(1'b1, step % 16, checker_pattern(step % 16, 1'b0));
                start_clock();
                #300;
                wake_up(0.0);
                @(negedge clk);
                ce = 1'b0;
                write_all(step % 2);
            end
        traffic_on = 1'b1;
        repeat (4) @(posedge refclk);
        traffic_off();

        // read everything back, then let the last tick finish
        for (int r = 0; r < 16; r++)
            access(1'b0, r, 16'd0);
        idle(2);
        @(negedge refclk);
        #100;

        core.final_check();
        check_segment();
        checks++;
        if (core.cycles != accepted + core.refreshes)
            fail($sformatf("%0d cycles for %0d accesses and %0d refreshes", core.cycles, accepted, core.refreshes));

        $display("accesses = %0d", accepted);
        $display("repeated_accesses = %0d", repeats);
        $display("clock_stops = %0d", clock_stops);
        $display("host_rule_checks = %0d", rule_checks);
        $display("refreshes = %0d", core.refreshes);
        $display("awake_refreshes = %0d", clk_refreshes);
        $display("refclk_edges = %0d", ticks);
        $display("ticks_lost_to_warm_resets = %0d", core.skipped);
        $display("worst_refresh_gap_ns = %0.1f", core.worst_gap);
        $display("worst_refresh_gap_row = %0d", core.worst_gap_row);
        $display("refresh_gap_limit_ns = %0.1f", GAP_LIMIT);
        $display("longest_awake_refresh_latency_ns = %0.1f", longest_latency);
        $display("longest_wake_us = %0.2f", longest_wake / 1000.0);
        $display("longest_asleep_after_pulse_us = %0.2f", longest_pulse_asleep / 1000.0);
        $display("simulated_us = %0.1f", $realtime / 1000.0);
        $display("failures = %0d", failures + core.failures);
        $display("checks = %0d", checks + core.checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
