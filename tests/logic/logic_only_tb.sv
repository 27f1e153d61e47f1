`timescale 1ns/1ps

module logic_only_tb;

    logic        clk = 1'b0;
    logic        clk_run = 1'b1;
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
    logic [15:0] dc;

    hilgem_ctrl dut (.*);

    logic_only_core core (
        .row  (row),
        .go   (go),
        .rd   (rd),
        .wr   (wr),
        .dc   (dc),
        .qc   (qc),
        .done (done)
    );

    // clk stops low when clk_run falls
    always #10 if (clk_run || clk) clk = ~clk;

    // reset is released while refclk is high, so the first refclk edge after it is a falling
    // one. refclk drifts slowly against clk to cover every phase.
    initial begin
        #97;
        forever begin
            refclk = 1'b1;
            #1250.35;
            refclk = 1'b0;
            #1250.35;
        end
    end

    integer failures = 0;
    integer checks = 0;
    integer unknown_outputs = 0;
    integer accepted = 0;
    integer repeats = 0;
    integer ticks = 0;
    integer clk_refreshes = 0;
    integer low_run = 0;
    integer clock_stops = 0;

    logic        check_unknown = 1'b0;
    logic        awake_phase = 1'b0;
    logic        stop_allowed = 1'b0;
    logic        traffic_on = 1'b0;
    logic        writes_only = 1'b0;
    logic        ready_at_edge = 1'b1;
    logic        read_pending = 1'b0;
    logic [15:0] read_expected;
    logic [3:0]  read_row;
    logic [15:0] model [16];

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

    // host access, presented again until READY is high at the edge
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        a  = address;
        d  = data;
        @(posedge clk);
        while (!ready) begin
            repeats++;
            @(posedge clk);
        end
    endtask

    task automatic idle(input integer edges);
        @(negedge clk);
        ce = 1'b0;
        repeat (edges) @(posedge clk);
    endtask

    // reference model, read check one edge later, READY runs
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (read_pending) begin
                checks++;
                if (q !== read_expected)
                    fail($sformatf("row %0d read %h, expected %h", read_row, q, read_expected));
            end
            read_pending <= 1'b0;

            if (ce && ready) begin
                accepted++;
                if (we)
                    model[a] <= d;
                else begin
                    read_pending  <= 1'b1;
                    read_expected <= model[a];
                    read_row      <= a;
                end
            end

            low_run = ready ? 0 : low_run + 1;
            if (awake_phase && low_run > 1)
                fail("READY low at two consecutive edges while awake");
            ready_at_edge = ready;

            if (stop_allowed && sleep && low_run >= 2) begin
                clk_run      = 1'b0;
                stop_allowed = 1'b0;
                clock_stops++;
            end
        end

    // awake refreshes take exactly the edges at which READY was low
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (dut.rd_access && dut.wr_access) begin
                clk_refreshes++;
                checks++;
                if (ready_at_edge)
                    fail("awake refresh started at an edge with READY high");
            end else if (awake_phase && !ready_at_edge)
                fail("READY low at an awake edge without a refresh");
        end

    always @(posedge refclk)
        if (rst_n === 1'b1)
            ticks++;

    // never two cycles at once
    always @(dut.go_access or dut.go_refresh)
        if (dut.go_access && dut.go_refresh)
            fail("both domains started a cycle");

    // q holds except at the end of a read
    always @(q)
        if (rst_n === 1'b1 && !(rd && !wr))
            fail("q changed outside a read cycle");

    always @(clk or go or ready or row or rd or wr or dc or q)
        if (check_unknown && ^{ready, q, row, go, rd, wr, dc} === 1'bx)
            unknown_outputs++;

    // host traffic, random rows and data
    initial
        forever begin
            wait (traffic_on);
            while (traffic_on)
                access(writes_only || $urandom_range(1, 0), $urandom_range(15, 0), $urandom);
            idle(1);
        end

    // sleep entry and exit relative to a refclk rising edge (offset in ns, -1250 to 1250)
    task automatic sleep_cycle(input real raise_offset, input real lower_offset,
                               input integer periods, input logic stop_clock, input integer clock_lead);
        @(posedge refclk);
        #(2500.7 + raise_offset);
        awake_phase  = 1'b0;
        stop_allowed = stop_clock;
        sleep        = 1'b1;

        repeat (periods) @(posedge refclk);
        #(2500.7 + lower_offset - clock_lead);
        stop_allowed = 1'b0;
        clk_run      = 1'b1;
        #(clock_lead);
        sleep = 1'b0;

        // awake again once READY is seen high
        @(posedge clk);
        while (!ready) @(posedge clk);
        repeat (2) @(posedge clk);
        awake_phase = 1'b1;
        repeat ($urandom_range(3, 1)) @(posedge refclk);
    endtask

    real raise_offsets [] = '{-1245.0, -1100.0, -900.0, -700.0, -500.0, -300.0, -100.0, -20.0,
                              -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0, 100.0,
                              300.0, 500.0, 700.0, 900.0, 1100.0, 1245.0};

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
        for (int r = 0; r < 16; r++)
            core.last_refresh[r] = $realtime;
        repeat (3) @(posedge clk);
        awake_phase = 1'b1;

        // checkerboard and inverse, awake, ticks landing anywhere
        for (int pass = 0; pass < 6; pass++) begin
            for (int r = 0; r < 16; r++)
                access(1'b1, r, checker_pattern(r, pass[0]));
            for (int k = 0; k < 240; k++)
                access(1'b0, k % 16, 16'd0);
        end
        idle(2);

        // sleep edges swept around refclk edges, clock stopped when allowed
        traffic_on = 1'b1;
        foreach (raise_offsets[i])
            sleep_cycle(raise_offsets[i], raise_offsets[(i * 7 + 3) % raise_offsets.size()],
                        2 + i % 4, 1'b1, 20 + 37 * (i % 5));

        // clock left running while asleep, and sleep pulses shorter than a refclk period
        sleep_cycle(-100.0, 600.0, 3, 1'b0, 40);
        sleep_cycle(10.0, -5.0, 2, 1'b0, 40);
        for (int i = 0; i < 6; i++) begin
            @(posedge refclk);
            #(300.0 + 350.0 * i);
            awake_phase = 1'b0;
            sleep = 1'b1;
            #(200.0 + 400.0 * i);
            sleep = 1'b0;
            repeat (3) @(posedge refclk);
            awake_phase = 1'b1;
        end

        // tick just before sleep, then sleep just before a tick during writes
        sleep_cycle(10.0, 200.0, 4, 1'b1, 20);
        writes_only = 1'b1;
        sleep_cycle(-5.0, -300.0, 3, 1'b1, 60);
        writes_only = 1'b0;
        sleep_cycle(-100.0, 50.0, 2, 1'b1, 20);
        traffic_on = 1'b0;
        idle(2);

        // read everything back, then let the last tick finish
        for (int r = 0; r < 16; r++)
            access(1'b0, r, 16'd0);
        idle(2);
        @(negedge refclk);
        #100;

        core.final_check();
        checks++;
        if (core.refreshes != ticks)
            fail($sformatf("%0d refreshes for %0d refclk edges", core.refreshes, ticks));
        checks++;
        if (core.cycles != accepted + core.refreshes)
            fail($sformatf("%0d cycles for %0d accesses and %0d refreshes", core.cycles, accepted, core.refreshes));

        $display("accesses = %0d", accepted);
        $display("repeated_accesses = %0d", repeats);
        $display("clock_stops = %0d", clock_stops);
        $display("refreshes = %0d", core.refreshes);
        $display("awake_refreshes = %0d", clk_refreshes);
        $display("refclk_edges = %0d", ticks);
        $display("longest_refresh_interval_ns = %0.1f", core.longest_interval);
        $display("simulated_us = %0.1f", $realtime / 1000.0);
        $display("failures = %0d", failures + core.failures);
        $display("checks = %0d", checks + core.checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
