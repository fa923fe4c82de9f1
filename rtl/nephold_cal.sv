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

    // Bit 0 of each search takes the majority of three decisions, because one
    // decision there is within the decision noise of the threshold. Voting more
    // bits would push done past clock 19 after the release, where the sfdr
    // bench's sine starts.
    localparam logic [5:0] VOTED = 6'b000001;

    logic [1:0] release_sync;
    logic       enable_search;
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

    // Enable the comparator for the search or the test input
    assign searching = release_sync[1] & ~done;
    assign cmp_en    = enable_search | hold_cmp;

    // Count the votes on the bit under trial
    assign voted     = |(trial & VOTED);
    assign last_vote = ~voted | (votes == 2'd2);
    assign finishing = searching & last_vote & ~cmp_short & trial[0];

    // Settle every outcome before dec arrives, so dec only selects
    // A decision of 1 means outp is above outn (or, shorted, that the comparator
    // leans to 1), so the bit under trial is cleared. The next bit is set for
    // trial on the same edge.
    assign clear_if_one  = ~voted | (ones != 2'd0);
    assign clear_if_zero = voted & (ones == 2'd2);
    assign code          = cmp_short ? cmp_trim : trim;
    assign kept          = code | (trial >> 1);
    assign cleared       = (code & ~trial) | (trial >> 1);
    assign next_code     = (dec ? clear_if_one : clear_if_zero) ? cleared : kept;

    // Synchronise the release, trim the comparator with its inputs shorted, then the lane
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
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
                if (!last_vote) begin
                    votes <= votes + 2'd1;
                    ones  <= ones + {1'b0, dec};
                end else begin
                    votes <= 2'd0;
                    ones  <= 2'd0;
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
    // The enable must settle within the 2 ns that the port leaves, and done's flop,
    // loaded by the whole search, took 0.96 ns to switch at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_search <= 1'b0;
        else
            enable_search <= release_sync[0] & ~done & ~finishing;
    end

endmodule
