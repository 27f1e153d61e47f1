`timescale 1ns/1ps

module logic_only_core #(
    parameter realtime REFRESH_LIMIT = 40161.2
) (
    input  logic [15:0] row,
    input  logic        go,
    input  logic        rd,
    input  logic        wr,
    input  logic        wb,
    input  logic [15:0] dc,
    output logic [15:0] qc,
    output logic        done
);

    logic [15:0] cells [16];
    realtime     last_restore [16];
    realtime     last_refresh [16];
    logic        refreshed [16];
    logic        excused [16];

    integer      failures = 0;
    integer      checks = 0;
    integer      refreshes = 0;
    integer      cycles = 0;
    realtime     worst_gap = 0.0;
    integer      worst_gap_row = -1;

    // refresh order, with a window after a warm reset in which rows may be skipped
    integer      next_row = 0;
    logic        settling = 1'b0;
    integer      settle_first;
    integer      settle_last;
    integer      skipped = 0;
    integer      skipped_worst = 0;

    // go to done, drawn for each cycle from a range in steps of 0.1 ns
    real         done_min_ns = 5.0;
    real         done_max_ns = 17.0;

    logic        busy = 1'b0;
    realtime     cycle_start;
    logic [15:0] cycle_row;
    logic        cycle_rd;
    logic        cycle_wr;
    integer      index;
    real         done_delay;

    initial begin
        qc   = 16'd0;
        done = 1'b0;
        for (int r = 0; r < 16; r++) begin
            cells[r]        = 16'd0;
            last_restore[r] = 0.0;
            last_refresh[r] = 0.0;
            refreshed[r]    = 1'b0;
            excused[r]      = 1'b0;
        end
    end

    function automatic integer row_index(input logic [15:0] select);
        row_index = -1;
        for (int r = 0; r < 16; r++)
            if (select === (16'd1 << r))
                row_index = r;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("%t core: %s", $realtime, message);
    endtask

    // every row fresh, as after the first reset
    task automatic restart_rows;
        for (int r = 0; r < 16; r++) begin
            last_refresh[r] = $realtime;
            last_restore[r] = $realtime;
            refreshed[r]    = 1'b0;
            excused[r]      = 1'b0;
        end
    endtask

    // a warm reset sets the row count to 0 and may lose the first ticks after it
    task automatic warm_reset;
        restart_rows();
        next_row     = 0;
        settling     = 1'b1;
        settle_first = -1;
        settle_last  = -1;
    endtask

    // rows of lost ticks are excused their next gap
    task automatic settle;
        integer lost;
        settling = 1'b0;
        if (settle_last < 0)
            return;
        lost = 0;
        for (int r = 0; r < settle_last; r++)
            if (!refreshed[r]) begin
                lost++;
                excused[r] = 1'b1;
            end
        checks++;
        if (lost > 2)
            fail($sformatf("%0d ticks lost after a warm reset", lost));
        skipped += lost;
        if (lost > skipped_worst)
            skipped_worst = lost;
        next_row = (settle_last + 1) % 16;
    endtask

    event start;

    // cycle start, never inside a running cycle
    always @(posedge go) begin
        checks++;
        if (busy || done)
            fail("go rose inside a cycle");
        else
            -> start;
    end

    // one self-timed cycle from the rise of go to the fall of done
    always @(start) begin
        busy        = 1'b1;
        cycle_start = $realtime;
        cycles++;
        done_delay  = done_min_ns + 0.1 * $urandom_range($rtoi((done_max_ns - done_min_ns) * 10.0 + 0.5), 0);

        #0.001;
        cycle_row = row;
        cycle_rd  = rd;
        cycle_wr  = wr;
        index     = row_index(cycle_row);
        checks++;
        if (index < 0)
            fail($sformatf("row %h is not one-hot at go", cycle_row));
        if (!cycle_rd && !cycle_wr)
            fail("cycle neither reads nor writes");

        // a refresh writes back each column's own latch, with nothing on dc; a host access
        // takes dc
        checks++;
        if (cycle_rd && cycle_wr && (wb !== 1'b1 || dc !== 16'd0))
            fail($sformatf("refresh with wb %b and dc %h", wb, dc));
        if (cycle_rd != cycle_wr && wb !== 1'b0)
            fail($sformatf("host access with wb %b", wb));

        // sense
        #(0.4 * done_delay - 0.001);
        if (cycle_rd && index >= 0)
            qc = ($realtime - last_restore[index] > REFRESH_LIMIT) ? ~cells[index] : cells[index];

        // write or write back
        #(0.3 * done_delay);
        if (cycle_wr && index >= 0) begin
            cells[index]        = dc | (qc & {16{wb}});
            last_restore[index] = $realtime;
        end

        if (cycle_rd && cycle_wr && index >= 0)
            count_refresh(index);

        #(0.3 * done_delay);
        done = 1'b1;
        #0.5;
        checks++;
        if (go)
            fail("go still high after done");
        wait (!go);
        #1.0;
        done = 1'b0;
        busy = 1'b0;
    end

    task automatic count_refresh(input integer index);
        realtime gap;
        gap = $realtime - last_refresh[index];
        checks += 2;
        if (settling) begin
            if (index > 3 || index < settle_last)
                fail($sformatf("refresh took row %0d after a warm reset", index));
            settle_last = index;
        end else begin
            if (index != next_row)
                fail($sformatf("refresh %0d took row %0d, row %0d expected", refreshes, index, next_row));
            next_row = (index + 1) % 16;
        end

        if (excused[index])
            excused[index] = 1'b0;
        else begin
            if (gap > REFRESH_LIMIT)
                fail($sformatf("row %0d refreshed after %0.1f ns", index, gap));
            if (refreshed[index] && gap > worst_gap) begin
                worst_gap     = gap;
                worst_gap_row = index;
            end
        end
        last_refresh[index] = $realtime;
        refreshed[index]    = 1'b1;
        refreshes++;
    endtask

    // row, rd and wr hold from the rise of go to the fall of done
    always @(row or rd or wr or wb)
        if (busy && $realtime > cycle_start)
            fail($sformatf("row, rd, wr or wb changed inside a cycle (row %h, rd %b, wr %b, wb %b)", row, rd, wr, wb));

    // the row select is zero or one-hot once each time step has settled
    always @(row) begin
        #0.001;
        checks++;
        if (row !== 16'd0 && row_index(row) < 0)
            fail($sformatf("row select %h is not one-hot", row));
    end

    // every row refreshed in time, checked at the end
    task automatic final_check;
        for (int r = 0; r < 16; r++) begin
            checks++;
            if (!excused[r] && $realtime - last_refresh[r] > REFRESH_LIMIT)
                fail($sformatf("row %0d last refreshed %0.1f ns ago", r, $realtime - last_refresh[r]));
        end
    endtask

endmodule
