// nephold offset calibration

module nephold_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       hold_cmp,
    output logic [5:0] trim,
    output logic       cmp_en,
    output logic       done
);

    logic [1:0] release_sync;
    logic [5:0] trial;
    logic       searching;

    // Enable the comparator for the search or the test input
    assign searching = release_sync[1] & ~done;
    assign cmp_en    = searching | hold_cmp;

    // Synchronise the release, then search from bit 5 down
    // A decision of 1 means outp is above outn, so the bit under trial is cleared.
    // The next bit is set for trial on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
            trial        <= 6'b100000;
            trim         <= 6'b100000;
            done         <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (searching) begin
                trim  <= (dec ? trim & ~trial : trim) | (trial >> 1);
                trial <= trial >> 1;
                done  <= trial[0];
            end
        end
    end

endmodule
