// Nephold calibration reset test
`timescale 1ps/1fs

module nephold_cal_reset_tb;

    parameter integer SEED = 7;

    localparam real    PERIOD_PS      = 4000.0;
    localparam real    SETTLE_PS      = 100.0;
    localparam integer CASES          = 3;
    localparam integer STOPPED_CLOCKS = 5;
    localparam integer RESET_CLOCKS   = 3;
    localparam integer AFTER_DONE     = 5;
    localparam integer CLOCK_LIMIT    = 64;

    logic       reference = 1'b0;
    logic       running = 1'b0;
    logic       rst_n;
    logic [CASES-1:0] clk;
    logic [CASES-1:0] dec = '0;
    logic [CASES-1:0] hold_cmp = '0;
    logic [5:0] trim      [0:CASES-1];
    logic [5:0] cmp_trim  [0:CASES-1];
    logic       cmp_short [0:CASES-1];
    logic       cmp_en    [0:CASES-1];
    logic       done      [0:CASES-1];

    integer unknowns [0:CASES-1];
    integer samples = 0;
    integer seed = SEED;
    integer total, index;

    // Case 0 clocks from time zero; cases 1 and 2 hold clk low or high until running
    assign clk[0] = reference;
    assign clk[1] = reference & running;
    assign clk[2] = reference | ~running;

    genvar lane;
    generate
        for (lane = 0; lane < CASES; lane = lane + 1) begin : cases
            nephold_cal logic_under_test (
                .clk       (clk[lane]),
                .rst_n     (rst_n),
                .dec       (dec[lane]),
                .hold_cmp  (hold_cmp[lane]),
                .trim      (trim[lane]),
                .cmp_trim  (cmp_trim[lane]),
                .cmp_short (cmp_short[lane]),
                .cmp_en    (cmp_en[lane]),
                .done      (done[lane])
            );
        end
    endgenerate

    // Assert reset at time zero through a nonblocking write, so that every
    // flop is already waiting when rst_n falls from X. A blocking write can
    // race the flops' first wait, and an initialised declaration makes no edge.
    initial rst_n <= 1'b0;

    // Reference clock, high for track
    initial begin
        #(PERIOD_PS / 4.0);
        forever begin
            reference = 1'b1;
            #(PERIOD_PS / 2.0);
            reference = 1'b0;
            #(PERIOD_PS / 2.0);
        end
    end

    // Drive known decisions and test inputs in hold, as the comparator would
    always @(negedge reference) begin
        #(PERIOD_PS / 8.0);
        dec      = $random(seed);
        hold_cmp = $random(seed);
    end

    function automatic integer unknown_bits(input logic [14:0] bits);
        integer bit_index, count;
        count = 0;
        for (bit_index = 0; bit_index < 15; bit_index = bit_index + 1)
            if (bits[bit_index] === 1'bx || bits[bit_index] === 1'bz)
                count = count + 1;
        return count;
    endfunction

    // Count unknown output bits of every case just after each reference edge
    always @(reference) begin
        integer count;
        #(SETTLE_PS);
        samples = samples + 1;
        for (index = 0; index < CASES; index = index + 1) begin
            count = unknown_bits({trim[index], cmp_trim[index], cmp_short[index], cmp_en[index],
                                  done[index]});
            if (count > 0 && unknowns[index] == 0)
                $display("nephold_cal_reset_tb: case %0d first unknown at %.1f ns: trim %b, cmp_trim %b, cmp_short %b, cmp_en %b, done %b",
                         index, $realtime / 1.0e3, trim[index], cmp_trim[index], cmp_short[index],
                         cmp_en[index], done[index]);
            unknowns[index] = unknowns[index] + count;
        end
    end

    function automatic logic all_done;
        integer which;
        all_done = 1'b1;
        for (which = 0; which < CASES; which = which + 1)
            if (done[which] !== 1'b1)
                all_done = 1'b0;
    endfunction

    initial begin
        integer clocks;

        for (index = 0; index < CASES; index = index + 1)
            unknowns[index] = 0;
        $display("nephold_cal_reset_tb: reset from time zero, case 0 clocked, cases 1 and 2 with clk stopped low and high");

        // Hold reset with the clock stopped in cases 1 and 2, then start it in hold
        repeat (STOPPED_CLOCKS) @(posedge reference);
        @(negedge reference);
        #(PERIOD_PS / 4.0);
        running = 1'b1;
        $display("nephold_cal_reset_tb: clocks started at %.1f ns", $realtime / 1.0e3);

        // Release in hold after a few clocks
        repeat (RESET_CLOCKS) @(posedge reference);
        @(negedge reference);
        #(PERIOD_PS / 4.0);
        rst_n = 1'b1;
        $display("nephold_cal_reset_tb: reset released at %.1f ns", $realtime / 1.0e3);

        // Run the search and a few clocks past done
        clocks = 0;
        while (!all_done() && clocks < CLOCK_LIMIT) begin
            @(posedge reference);
            #(SETTLE_PS);
            clocks = clocks + 1;
        end
        if (all_done())
            $display("nephold_cal_reset_tb: every case done %0d clocks after release", clocks);
        else
            $display("nephold_cal_reset_tb: not every case raised done within %0d clocks", CLOCK_LIMIT);
        repeat (AFTER_DONE) @(posedge reference);
        #(2.0 * SETTLE_PS);

        total = 0;
        for (index = 0; index < CASES; index = index + 1) begin
            $display("nephold_cal_reset_tb: case %0d, %0d unknown output bits", index, unknowns[index]);
            total = total + unknowns[index];
        end
        $display("nephold_cal_reset_tb: %0d samples of 15 output bits per case", samples);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
