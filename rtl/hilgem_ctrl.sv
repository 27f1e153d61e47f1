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
    output logic        wb,
    output logic [15:0] dc
);

    logic        clear_n;
    logic        asleep;
    logic        tick_toggle;
    logic [3:0]  refresh_count;
    logic        go_refresh;
    logic        refresh_active;
    logic [15:0] refresh_row;

    logic        sleep_seen;
    logic        wake;
    logic        asleep_seen;
    logic        tick_seen;
    logic        tick_last;
    logic        tick;
    logic        refresh_due;
    logic        refresh_wanted;
    logic        started;
    logic        finished;
    logic        finished_meta;
    logic        finished_seen;
    logic        busy;
    logic        start_refresh;
    logic        start_access;
    logic        start;
    logic [15:0] next_row;
    logic [15:0] access_row;
    logic        go_access;
    logic        rd_access;
    logic        wr_access;
    logic        write_back;
    logic [15:0] write_data;
    logic        read_done;

    // go falls as soon as the timing generator raises done
    assign clear_n = rst_n & ~done;

    refresh_sequencer sequencer (
        .refclk      (refclk),
        .rst_n       (rst_n),
        .clear_n     (clear_n),
        .sleep       (sleep),
        .wake        (wake),
        .asleep      (asleep),
        .tick_toggle (tick_toggle),
        .count       (refresh_count),
        .go          (go_refresh),
        .active      (refresh_active),
        .row         (refresh_row)
    );

    // sleep and mode into the clk domain. both start high at reset, so that a clk domain
    // restarted after a reset with clk stopped owns nothing and accepts nothing until it has
    // read sleep and the mode register.
    synchronizer #(.RESET_VALUE(1'b1)) sleep_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .data   (sleep),
        .synced (sleep_seen)
    );

    synchronizer #(.RESET_VALUE(1'b1)) mode_sync (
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

    // wake acknowledge to the refclk domain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wake <= 1'b0;
        else
            wake <= !sleep_seen;

    // cycle interlock. started toggles at each start and finished follows it at the done fall,
    // so busy holds from a start until that fall has passed both synchroniser flops.
    always_ff @(negedge done or negedge rst_n)
        if (!rst_n)
            finished <= 1'b0;
        else
            finished <= started;

    // the second flop on the falling edge keeps back-to-back cycles at two clk periods and
    // leaves the first one half a period to resolve
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            finished_meta <= 1'b0;
        else
            finished_meta <= finished;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            finished_seen <= 1'b0;
        else
            finished_seen <= finished_meta;

    assign busy = started ^ finished_seen;

    // cycle start, a due refresh first
    assign refresh_wanted = refresh_due || tick;
    assign start_refresh  = refresh_wanted && !asleep_seen && !busy;
    assign ready          = wake && !sleep_seen && !asleep_seen && !busy && !refresh_wanted;
    assign start_access   = ce && ready;
    assign start          = start_refresh || start_access;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tick_last   <= 1'b0;
            refresh_due <= 1'b0;
            started     <= 1'b0;
        end else begin
            tick_last   <= tick_seen;
            refresh_due <= refresh_wanted && !start_refresh && !asleep_seen;
            if (start)
                started <= ~started;
        end

    // the refresh count is read across from the refclk domain without a synchroniser. it
    // changes only on refclk falling edges, and an awake refresh starts at most 140 ns after
    // the rising edge of its tick, long before the count moves.
    row_decoder decoder (
        .address (start_refresh ? refresh_count : a),
        .row     (next_row)
    );

    // row, rd and wr from a start until the first rise after the cycle has ended
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            access_row <= 16'd0;
            rd_access  <= 1'b0;
            wr_access  <= 1'b0;
            write_back <= 1'b1;
        end else if (start) begin
            access_row <= next_row;
            rd_access  <= start_refresh || !we;
            wr_access  <= start_refresh || we;
            write_back <= start_refresh;
        end else if (!busy) begin
            access_row <= 16'd0;
            rd_access  <= 1'b0;
            wr_access  <= 1'b0;
            write_back <= 1'b1;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            write_data <= 16'd0;
        else if (start_access && we)
            write_data <= d;

    // go is set at a start and cleared only by done
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            go_access <= 1'b0;
        else if (start)
            go_access <= 1'b1;

    // core controls, each side idle while the other owns them
    assign row = access_row | refresh_row;
    assign go  = go_access | go_refresh;
    assign rd  = rd_access | refresh_active;
    assign wr  = wr_access | refresh_active;

    // each column writes back its own latch while wb is high, which is at every time but a host
    // access, so a sleep refresh moves neither wb nor dc. refresh_active keeps wb high in a sleep
    // refresh even if clk stopped before the access registers cleared.
    assign wb = write_back | refresh_active;
    assign dc = (wr && !rd) ? write_data : 16'd0;

    // read data, loaded at the clk fall at which the done fall of a host read reaches finished_seen.
    // qc holds in the sense latches from done until the next sense, and no cycle starts before the
    // following rise, where READY first shows the read finished.
    assign read_done = rd_access && !wr_access && (finished_meta ^ finished_seen);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            q <= 16'd0;
        else if (read_done)
            q <= qc;

endmodule
