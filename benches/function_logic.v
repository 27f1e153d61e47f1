`timescale 1ns/1ps

module function_logic (
    input         clk,
    input         refclk,
    input  [15:0] qc,
    input         done,
    output [15:0] row,
    output        go,
    output        rd,
    output        wr,
    output        wb,
    output [15:0] dc,
    output [9:0]  bits_correct,
    output        finished
);

    wire        rst_n;
    wire        ce;
    wire        we;
    wire [3:0]  a;
    wire [15:0] d;
    wire        sleep;
    wire        ready;
    wire [15:0] q;

    function_host host (
        .clk          (clk),
        .ready        (ready),
        .q            (q),
        .rst_n        (rst_n),
        .ce           (ce),
        .we           (we),
        .a            (a),
        .d            (d),
        .sleep        (sleep),
        .bits_correct (bits_correct),
        .finished     (finished)
    );

    hilgem_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .ce     (ce),
        .we     (we),
        .a      (a),
        .d      (d),
        .refclk (refclk),
        .sleep  (sleep),
        .qc     (qc),
        .done   (done),
        .ready  (ready),
        .q      (q),
        .row    (row),
        .go     (go),
        .rd     (rd),
        .wr     (wr),
        .wb     (wb),
        .dc     (dc)
    );

endmodule
