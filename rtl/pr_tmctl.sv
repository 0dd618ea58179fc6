`timescale 1ns / 1ps

module pr_tmctl #(
    // normal cycles before a single-pair mode: 64 at 50 MHz is 1.28 us, several times the
    // slowest tail restart (the p tail, 0.19 us to 90 % at the worst corner)
    parameter int unsigned HOLD_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode_req,
    output logic       tm_noff,
    output logic       tm_poff
);

    // codes match mode_req: bit 0 drives tm_noff, bit 1 drives tm_poff
    localparam logic [1:0] NORMAL  = 2'b00;
    localparam logic [1:0] P_ALONE = 2'b01;
    localparam logic [1:0] N_ALONE = 2'b10;

    // The count stops one short of the hold, because the entering edge itself ends the last
    // normal cycle.
    localparam int unsigned COUNT_WIDTH = (HOLD_CYCLES > 1) ? $clog2(HOLD_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_DONE = COUNT_WIDTH'(HOLD_CYCLES - 1);

    if (HOLD_CYCLES < 1) begin : hold_check
        $error("HOLD_CYCLES must be at least 1");
    end

    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic [1:0]             request_meta;
    logic [1:0]             request;
    logic [1:0]             request_last;
    logic                   request_steady;
    logic                   request_single;
    logic [1:0]             mode;
    logic [1:0]             mode_next;
    logic [COUNT_WIDTH-1:0] normal_count;
    logic                   hold_done;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // request synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            request_meta <= 2'b00;
            request      <= 2'b00;
            request_last <= 2'b00;
        end else begin
            request_meta <= mode_req;
            request      <= request_meta;
            request_last <= request;
        end
    end

    // The two request bits resolve independently, so a change between 00 and 11 can show a
    // single-pair code for one cycle. A mode is entered only on a code held for two cycles.
    assign request_steady = (request == request_last);
    assign request_single = (request == P_ALONE) || (request == N_ALONE);

    // cycles spent in normal
    assign hold_done = (normal_count == COUNT_DONE);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)              normal_count <= '0;
        else if (mode != NORMAL)   normal_count <= '0;
        else if (!hold_done)       normal_count <= normal_count + 1'b1;
    end

    // mode: leave at once, enter after the hold
    always_comb begin
        mode_next = NORMAL;
        if (request_single && request == mode)
            mode_next = mode;
        else if (request_single && request_steady && mode == NORMAL && hold_done)
            mode_next = request;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) mode <= NORMAL;
        else          mode <= mode_next;
    end

    assign tm_noff = mode[0];
    assign tm_poff = mode[1];

endmodule
