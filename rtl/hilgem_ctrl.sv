`timescale 1ns/1ps

module hilgem_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        refclk,
    input  logic        sleep,
    input  logic [15:0] qc,
    input  logic        done,
    output logic        ready,
    output logic [15:0] q,
    output logic [15:0] row,
    output logic        go,
    output logic        rd,
    output logic        wr,
    output logic [15:0] dc
);

    logic        clear_n;
    logic        asleep;
    logic        tick_toggle;
    logic [3:0]  refresh_count;
    logic        go_refresh;
    logic        refresh_active;
    logic [15:0] refresh_row;

    logic        asleep_seen;
    logic        tick_seen;
    logic        tick_last;
    logic        tick;
    logic        refresh_due;
    logic        access;
    logic        start;
    logic [15:0] next_row;
    logic [15:0] access_row;
    logic        go_access;
    logic        rd_access;
    logic        wr_access;
    logic [15:0] write_data;

    // go falls as soon as the timing generator raises done
    assign clear_n = rst_n & ~done;

    refresh_sequencer sequencer (
        .refclk      (refclk),
        .rst_n       (rst_n),
        .clear_n     (clear_n),
        .sleep       (sleep),
        .asleep      (asleep),
        .tick_toggle (tick_toggle),
        .count       (refresh_count),
        .go          (go_refresh),
        .active      (refresh_active),
        .row         (refresh_row)
    );

    // refclk to clk crossing
    synchronizer mode_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .data   (asleep),
        .synced (asleep_seen)
    );

    synchronizer tick_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .data   (tick_toggle),
        .synced (tick_seen)
    );

    assign tick = tick_seen ^ tick_last;

    // ready and refresh slot
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tick_last   <= 1'b0;
            refresh_due <= 1'b0;
            ready       <= 1'b0;
        end else begin
            tick_last   <= tick_seen;
            refresh_due <= tick;
            ready       <= !tick && !asleep_seen;
        end

    // cycle start
    assign access = ce && ready;
    assign start  = access || refresh_due;

    // the refresh count is read across from the refclk domain without a synchroniser. it
    // changes only on refclk falling edges, and refresh_due follows the tick's rising edge by
    // at most four clk periods, well inside the 1.25 us for which the count is stable.
    row_decoder decoder (
        .address (refresh_due ? refresh_count : a),
        .row     (next_row)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            access_row <= 16'd0;
            rd_access  <= 1'b0;
            wr_access  <= 1'b0;
        end else begin
            access_row <= start ? next_row : 16'd0;
            rd_access  <= refresh_due || (access && !we);
            wr_access  <= refresh_due || (access && we);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            write_data <= 16'd0;
        else if (access && we)
            write_data <= d;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            go_access <= 1'b0;
        else
            go_access <= start;

    // core controls, each side idle while the other owns them
    assign row = access_row | refresh_row;
    assign go  = go_access | go_refresh;
    assign rd  = rd_access | refresh_active;
    assign wr  = wr_access | refresh_active;

    // a refresh writes back the latched data
    assign dc = (rd && wr) ? qc : write_data;

    // read data, clocked by done
    always_ff @(posedge done or negedge rst_n)
        if (!rst_n)
            q <= 16'd0;
        else if (rd && !wr)
            q <= qc;

endmodule
