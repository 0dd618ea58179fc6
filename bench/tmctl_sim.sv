`timescale 1ns / 1ps

module tmctl_sim (
    input  logic       clk,
    output logic [4:0] probe
);

    localparam logic [1:0] NORMAL  = 2'b00;
    localparam logic [1:0] P_ALONE = 2'b01;
    localparam logic [1:0] N_ALONE = 2'b10;
    localparam logic [1:0] ILLEGAL = 2'b11;

    logic       rst_n = 1'b0;
    logic [1:0] mode_req = NORMAL;
    logic       tm_noff;
    logic       tm_poff;
    int         step = 0;

    pr_tmctl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode_req (mode_req),
        .tm_noff  (tm_noff),
        .tm_poff  (tm_poff)
    );

    // listed in the deck from probe[4] down
    assign probe = {mode_req, rst_n, tm_poff, tm_noff};

    // Tester inputs change between clock edges, at a phase that moves from step to step.
    task automatic skew();
        #(3 + (7 * step) % 15);
        step++;
    endtask

    task automatic request(input logic [1:0] code, input int cycles);
        skew();
        mode_req = code;
        repeat (cycles) @(posedge clk);
    endtask

    task automatic reset(input int cycles);
        skew();
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        skew();
        rst_n = 1'b1;
    endtask

    initial begin
        $display("hold_cycles = %0d", dut.HOLD_CYCLES);

        // power-up reset, then the first entry
        repeat (10) @(posedge clk);
        skew();
        rst_n = 1'b1;
        request(P_ALONE, 200);

        // direct changes between the single-pair modes
        request(N_ALONE, 200);
        request(P_ALONE, 200);

        // normal and the illegal code
        request(NORMAL, 50);
        request(ILLEGAL, 50);
        request(N_ALONE, 120);
        request(ILLEGAL, 40);
        request(P_ALONE, 120);

        // quick back-and-forth requests
        repeat (4) begin
            request(N_ALONE, 3);
            request(P_ALONE, 2);
        end
        request(N_ALONE, 200);
        request(NORMAL, 2);
        request(N_ALONE, 100);

        // reset in the middle of a hold, request kept
        request(P_ALONE, 30);
        reset(5);
        repeat (150) @(posedge clk);

        // reset in a single-pair mode
        reset(5);
        request(NORMAL, 40);
    end

endmodule
