`timescale 1ns / 1ps

module tmctl_reset;

    localparam real PERIOD = 20.0;
    localparam int  AFTER_CYCLES = 192;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode_req = 2'b00;
    logic       tm_noff;
    logic       tm_poff;

    integer      seed = 1;
    int          trials = 200;
    int          unknown_outputs = 0;
    int          samples = 0;
    bit          noff_unknown;
    bit          poff_unknown;

    pr_tmctl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode_req (mode_req),
        .tm_noff  (tm_noff),
        .tm_poff  (tm_poff)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unsigned draw(int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    // one bit of a random state: 0, 1 or x
    function automatic logic random_bit();
        int unsigned r = draw(3);
        return (r == 0) ? 1'b0 : (r == 1) ? 1'b1 : 1'bx;
    endfunction

    function automatic logic [7:0] random_bits();
        logic [7:0] v;
        for (int i = 0; i < 8; i++) v[i] = random_bit();
        return v;
    endfunction

    task automatic sample();
        samples++;
        if ($isunknown(tm_noff)) noff_unknown = 1'b1;
        if ($isunknown(tm_poff)) poff_unknown = 1'b1;
    endtask

    // Every register of the controller gets a random value, written as a deposit. The
    // reset synchroniser is written last and from 2'b11, so a flop whose asynchronous clear
    // is left asserted is cleared as it would be in silicon.
    task automatic scramble();
        dut.reset_sync   = 2'b11;
        #(0.1);
        dut.request_meta = random_bits();
        dut.request      = random_bits();
        dut.request_last = random_bits();
        dut.mode         = random_bits();
        dut.normal_count = random_bits();
        #(0.1);
        dut.reset_sync   = random_bits();
    endtask

    // Trial 0 starts from power-up (every register x), the others from a scrambled state.
    // Reset is asserted and released at random phases of the clock, with random requests.
    task automatic trial(int number);
        noff_unknown = 1'b0;
        poff_unknown = 1'b0;

        #(1 + draw(2000) * 0.01);
        if (number > 0) begin
            scramble();
            repeat (draw(4)) @(posedge clk);
            #(draw(2000) * 0.01);
        end

        mode_req = 2'(draw(4));
        rst_n = 1'b0;
        #1 sample();

        repeat (1 + draw(5)) begin
            @(negedge clk);
            mode_req = 2'(draw(4));
            sample();
        end
        #(draw(1000) * 0.01);
        rst_n = 1'b1;

        for (int c = 0; c < AFTER_CYCLES; c++) begin
            @(negedge clk);
            sample();
            if (draw(8) == 0) mode_req = 2'(draw(4));
        end

        unknown_outputs += noff_unknown + poff_unknown;
        if (noff_unknown || poff_unknown)
            $display("trial %0d: unknown output after reset (tm_noff %b, tm_poff %b)",
                     number, noff_unknown, poff_unknown);
    endtask

    initial begin
        integer first_seed;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trials=%d", trials));
        first_seed = seed;

        for (int n = 0; n < trials; n++) trial(n);

        if (samples < trials * AFTER_CYCLES) $fatal(1, "only %0d samples in %0d trials", samples, trials);
        $display("%0d trials from seed %0d, %0d output samples", trials, first_seed, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
