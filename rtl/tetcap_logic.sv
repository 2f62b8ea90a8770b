// tetcap logic top
`timescale 1ns / 1ps

module tetcap_logic #(
    parameter int WAKE_CYCLES = 40
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        meas,
    input  logic        start,
    input  logic [3:0]  row,
    input  logic [3:0]  col,
    input  logic        wl_req,
    input  logic        pre,
    input  logic        sae,
    input  logic        we,
    input  logic        trip,
    output logic [15:0] wl,
    output logic [15:0] csel,
    output logic [15:0] blgnd,
    output logic        pgnd,
    output logic        pvp,
    output logic        az,
    output logic        azb,
    output logic        dis,
    output logic        disb,
    output logic        pd,
    output logic        ven,
    output logic        pre_i,
    output logic        sae_i,
    output logic        we_i,
    output logic [5:0]  code,
    output logic        busy,
    output logic        done
);

    logic [1:0] meas_chain;
    logic [2:0] start_chain;
    logic       meas_sync;
    logic       start_edge;
    logic       sense_enable;

    // Synchronize MEAS and START
    // rst_n is released without a synchronizer. With MEAS low every register
    // already holds its reset value, and the chains below absorb a late MEAS.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meas_chain <= '0;
            start_chain <= '0;
        end else begin
            meas_chain <= {meas_chain[0], meas};
            start_chain <= {start_chain[1:0], start};
        end

    assign meas_sync = meas_chain[1];
    assign start_edge = start_chain[1] && !start_chain[2];

    sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .meas_sync (meas_sync),
        .start_edge(start_edge),
        .row       (row),
        .col       (col),
        .wl_req    (wl_req),
        .trip      (trip),
        .wl        (wl),
        .csel      (csel),
        .blgnd     (blgnd),
        .pgnd      (pgnd),
        .pvp       (pvp),
        .az        (az),
        .azb       (azb),
        .dis       (dis),
        .disb      (disb),
        .code      (code),
        .busy      (busy),
        .done      (done)
    );

    // Power down bias and divider in normal mode
    assign pd = !meas_sync;
    assign ven = !meas_sync;

    // Block the sense amplifier while measuring
    // A PRE held high would otherwise drive the bit line that the meter reads.
    assign sense_enable = !meas_sync && !busy;
    assign pre_i = pre && sense_enable;
    assign sae_i = sae && sense_enable;
    assign we_i = we && sense_enable;

endmodule
