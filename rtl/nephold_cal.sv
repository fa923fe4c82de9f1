// nephold offset calibration

module nephold_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       hold_cmp,
    output logic [5:0] trim,
    output logic [5:0] cmp_trim,
    output logic       cmp_short,
    output logic       cmp_en,
    output logic       done
);

    // Bits 2 to 0 of each search take the majority of three decisions, because
    // their steps are within a few rms of the decision noise.
    localparam logic [5:0] VOTED = 6'b000111;

    logic [1:0] release_sync;
    logic       enable_search;
    logic       waiting;
    logic [5:0] trial;
    logic [1:0] votes;
    logic [1:0] ones;
    logic       searching;
    logic       voted;
    logic       last_vote;
    logic       finishing;
    logic       clear_if_one;
    logic       clear_if_zero;
    logic [5:0] code;
    logic [5:0] kept;
    logic [5:0] cleared;
    logic [5:0] next_code;
    logic [1:0] next_ones;

    // Keep both outcomes as nets of their own, so that synthesis leaves dec on
    // the last select before the flops
    (* keep *) logic [5:0] code_if_one;
    (* keep *) logic [5:0] code_if_zero;

    // Enable the comparator for the search or the test input
    assign searching = release_sync[1] & ~done;
    assign cmp_en    = enable_search | hold_cmp;

    // Count the votes on the bit under trial
    assign voted     = |(trial & VOTED);
    assign last_vote = ~voted | (votes == 2'd2);
    // Bit 0 is voted, so the lane's search ends on the edge after its second vote.
    // Reading only the vote count keeps this path short, because the enable flop
    // takes it from the falling edge within half a cycle.
    assign finishing = ~cmp_short & trial[0] & (votes == 2'd2);

    // Settle every outcome before dec arrives, so dec only selects
    // A decision of 1 means outp is above outn (or, shorted, that the comparator
    // leans to 1), so the bit under trial is cleared. The next bit is set for
    // trial on the same edge.
    assign clear_if_one  = ~voted | (ones != 2'd0);
    assign clear_if_zero = voted & (ones == 2'd2);
    assign code          = cmp_short ? cmp_trim : trim;
    assign kept          = code | (trial >> 1);
    assign cleared       = (code & ~trial) | (trial >> 1);
    assign code_if_one   = clear_if_one ? cleared : kept;
    assign code_if_zero  = clear_if_zero ? cleared : kept;
    assign next_code     = dec ? code_if_one : code_if_zero;
    assign next_ones     = dec ? ones + 2'd1 : ones;

    // Synchronise the release, trim the comparator with its inputs shorted, then the lane
    // The search runs on the sampling edge, the fall of clk. dec arrives up to 2 ns
    // after one sampling edge and is read on the next, which leaves the rising edge
    // too little of the cycle. A new code is sampled first one edge after it is set,
    // so each trial waits one clock and then reads one decision a clock.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
            waiting      <= 1'b1;
            trial        <= 6'b100000;
            votes        <= 2'd0;
            ones         <= 2'd0;
            trim         <= 6'b100000;
            cmp_trim     <= 6'b100000;
            cmp_short    <= 1'b0;
            done         <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync == 2'b01)
                cmp_short <= 1'b1;
            if (searching) begin
                if (waiting) begin
                    waiting <= 1'b0;
                end else if (!last_vote) begin
                    votes <= votes + 2'd1;
                    ones  <= next_ones;
                end else begin
                    waiting <= 1'b1;
                    votes   <= 2'd0;
                    ones    <= 2'd0;
                    if (cmp_short) begin
                        cmp_trim  <= next_code;
                        trial     <= trial[0] ? 6'b100000 : trial >> 1;
                        cmp_short <= ~trial[0];
                    end else begin
                        trim  <= next_code;
                        trial <= trial >> 1;
                        done  <= trial[0];
                    end
                end
            end
        end
    end

    // Copy searching into a flop of its own for the enable output
    // It changes on the rising edge, so that the strobe, which follows the falling
    // edge, never sees it move.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_search <= 1'b0;
        else
            enable_search <= release_sync[0] & ~done & ~finishing;
    end

endmodule
