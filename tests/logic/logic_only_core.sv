`timescale 1ns/1ps

module logic_only_core #(
    parameter realtime REFRESH_LIMIT = 40100.0
) (
    input  logic [15:0] row,
    input  logic        go,
    input  logic        rd,
    input  logic        wr,
    input  logic [15:0] dc,
    output logic [15:0] qc,
    output logic        done
);

    logic [15:0] cells [16];
    realtime     last_restore [16];
    realtime     last_refresh [16];
    integer      refresh_count [16];

    integer      failures = 0;
    integer      checks = 0;
    integer      refreshes = 0;
    integer      cycles = 0;
    realtime     longest_interval = 0.0;

    logic        busy = 1'b0;
    logic        sampled = 1'b0;
    logic [15:0] cycle_row;
    logic        cycle_rd;
    logic        cycle_wr;
    integer      index;
    integer      done_delay;

    initial begin
        qc   = 16'd0;
        done = 1'b0;
        for (int r = 0; r < 16; r++) begin
            cells[r]         = 16'd0;
            last_restore[r]  = 0.0;
            last_refresh[r]  = 0.0;
            refresh_count[r] = 0;
        end
    end

    function automatic integer row_index(input logic [15:0] select);
        row_index = -1;
        for (int r = 0; r < 16; r++)
            if (select == (16'd1 << r))
                row_index = r;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("%t core: %s", $realtime, message);
    endtask

    event start;

    // cycle start, never over a running cycle
    always @(posedge go) begin
        checks++;
        if (busy || done)
            fail("go rose while a cycle was running");
        else
            -> start;
    end

    // one self-timed cycle
    always @(start) begin
        busy = 1'b1;
        cycles++;

        #0.3;
        cycle_row = row;
        cycle_rd  = rd;
        cycle_wr  = wr;
        sampled   = 1'b1;
        index     = row_index(cycle_row);
        if (index < 0)
            fail($sformatf("row %h is not one-hot", cycle_row));
        if (!cycle_rd && !cycle_wr)
            fail("cycle neither reads nor writes");

        // sense, then the latched data is valid
        #2.7;
        if (cycle_rd && index >= 0) begin
            if ($realtime - last_restore[index] > REFRESH_LIMIT)
                qc = ~cells[index];
            else
                qc = cells[index];
        end

        // write or write back
        #1.0;
        if (cycle_wr && index >= 0) begin
            cells[index]        = dc;
            last_restore[index] = $realtime;
        end

        // refresh bookkeeping
        if (cycle_rd && cycle_wr && index >= 0) begin
            checks += 2;
            if (index != refreshes % 16)
                fail($sformatf("refresh %0d took row %0d", refreshes, index));
            if ($realtime - last_refresh[index] > REFRESH_LIMIT)
                fail($sformatf("row %0d refreshed after %0.1f ns", index, $realtime - last_refresh[index]));
            if (refresh_count[index] > 0 && $realtime - last_refresh[index] > longest_interval)
                longest_interval = $realtime - last_refresh[index];
            last_refresh[index] = $realtime;
            refresh_count[index]++;
            refreshes++;
        end

        done_delay = $urandom_range(13, 1);
        #(done_delay);
        done = 1'b1;
        #0.5;
        if (go)
            fail("go still high after done");
        sampled = 1'b0;
        wait (!go);
        #1.0;
        done = 1'b0;
        busy = 1'b0;
    end

    // row, rd and wr hold while go is high
    always @(row or rd or wr)
        if (sampled && go && (row !== cycle_row || rd !== cycle_rd || wr !== cycle_wr))
            fail("row, rd or wr changed during a cycle");

    // every row refreshed in time, checked at the end
    task automatic final_check;
        for (int r = 0; r < 16; r++) begin
            checks++;
            if ($realtime - last_refresh[r] > REFRESH_LIMIT)
                fail($sformatf("row %0d last refreshed %0.1f ns ago", r, $realtime - last_refresh[r]));
        end
    endtask

endmodule
