// Nephold calibration bench
`timescale 1ps/1fs

module nephold_cal_tb;

    parameter integer SEED          = 1;
    parameter integer INSIDE        = 200;
    parameter integer BEYOND        = 12;
    parameter integer PRINT_LIMIT   = 20;

    localparam real    PERIOD_PS     = 4000.0;
    // Step the model ten times coarser than the record does, because the
    // sources are constant and its track step is exact for them
    localparam real    STEP_PS       = 20.0;
    localparam real    COMMON_MODE_V = 1.0;
    localparam integer RESET_CLOCKS  = 3;
    localparam integer IDLE_CLOCKS   = 6;
    localparam integer DONE_LIMIT    = 64;

    // same constants as the model, read from the committed parameter file
    `include "nephold_params.svh"

    // The lane's residual after done is e + step * (code - 31.25), where e is its
    // offset less the comparator's trimmed threshold referred back through the
    // followers. Code 63 reaches down to e = -32.25 steps and code 0 up to +31.75.
    // The comparator's threshold after done is offset - step * (code - 31.25), so
    // its range is -31.75 to +32.25 of its own steps.
    localparam real RANGE_LOW_STEPS      = -(63.0 - 31.25) - 0.5;
    localparam real RANGE_HIGH_STEPS     = -(0.0 - 31.25) + 0.5;
    localparam real CMP_RANGE_LOW_STEPS  = -RANGE_HIGH_STEPS;
    localparam real CMP_RANGE_HIGH_STEPS = -RANGE_LOW_STEPS;
    localparam real TOLERANCE_STEPS      = 0.01;
    localparam real STEERING_STEPS       = 1.0e-6;
    localparam real CENTRE_STEPS         = 0.1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       hold_cmp = 1'b0;
    logic       dec;
    logic       dec_seen;
    logic       flipping = 1'b0;
    logic [5:0] trim;
    logic [5:0] cmp_trim;
    logic       cmp_short;
    logic       cmp_en;
    logic       done;
    real        offset = 0.0;
    real        cmp_offset = 0.0;
    real        outp, outn;

    integer failures = 0;
    integer seed = SEED;
    integer runs = 0;
    integer clocks_worst = 0;
    real    residual_sum = 0.0;
    integer residual_count = 0;
    real    output_worst = 0.0;
    real    offsets [0:INSIDE + 2 * BEYOND + 15];
    real    cmp_offsets [0:INSIDE + 2 * BEYOND + 15];
    integer offset_count = 0;

    nephold_cal logic_under_test (
        .clk       (clk),
        .rst_n     (rst_n),
        .dec       (dec_seen),
        .hold_cmp  (hold_cmp),
        .trim      (trim),
        .cmp_trim  (cmp_trim),
        .cmp_short (cmp_short),
        .cmp_en    (cmp_en),
        .done      (done)
    );

    // Quiet inputs with the noise off, so that every decision is exact and
    // the half-step bound can be checked without margin for noise
    nephold_model #(.SEED(SEED), .NOISE_SCALE(0.0), .STEP_PS(STEP_PS)) lane (
        .clk        (clk),
        .sourcep    (COMMON_MODE_V),
        .sourcen    (COMMON_MODE_V),
        .offset     (offset),
        .cmp_offset (cmp_offset),
        .trim       (trim),
        .cmp_trim   (cmp_trim),
        .cmp_short  (cmp_short),
        .done       (done),
        .cmp_en     (cmp_en),
        .outp       (outp),
        .outn       (outn),
        .dec        (dec)
    );

    // Turn the first of three votes on each voted bit into a wrong decision,
    // which the majority must outvote
    assign dec_seen = dec ^ (flipping & |(logic_under_test.trial & logic_under_test.VOTED)
                                     & (logic_under_test.votes == 2'd0));

    // Clock high for track
    initial begin
        #(PERIOD_PS / 4.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2.0);
            clk = 1'b0;
            #(PERIOD_PS / 2.0);
        end
    end

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= PRINT_LIMIT)
            $display("nephold_cal_tb: FAIL at %.1f ns, offsets %.3f and %.3f steps: %s",
                     $realtime / 1.0e3, offset / TRIM_STEP_V, cmp_offset / CMP_TRIM_STEP_V, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("nephold_cal_tb: further failures are counted but not printed");
    endtask

    function automatic real random_between(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Wait for the next rising edge, drive hold_cmp in track, stop mid-hold
    task automatic next_clock(input logic hold_value);
        @(posedge clk);
        #(PERIOD_PS / 4.0);
        hold_cmp = hold_value;
        #(PERIOD_PS / 2.0);
    endtask

    task automatic check_reset_state(input string when);
        if (trim !== 6'b100000)
            fail($sformatf("%s: trim is %b, not 100000", when, trim));
        if (cmp_trim !== 6'b100000)
            fail($sformatf("%s: cmp_trim is %b, not 100000", when, cmp_trim));
        if (cmp_short !== 1'b0)
            fail($sformatf("%s: cmp_short is %b, not 0", when, cmp_short));
        if (done !== 1'b0)
            fail($sformatf("%s: done is %b, not 0", when, done));
        if (cmp_en !== hold_cmp)
            fail($sformatf("%s: cmp_en is %b with hold_cmp %b", when, cmp_en, hold_cmp));
    endtask

    // Assert reset mid-hold and check it at once and over a few toggled clocks
    task automatic apply_reset(input string which);
        #(PERIOD_PS / 20.0);
        rst_n = 1'b0;
        #(PERIOD_PS / 40.0);
        check_reset_state($sformatf("%s reset, before any clock", which));
        repeat (RESET_CLOCKS) begin
            next_clock($dist_uniform(seed, 0, 1));
            check_reset_state($sformatf("%s reset", which));
        end
    endtask

    // Release, search with hold_cmp low, and return both codes and the clocks to done
    task automatic search(input string which, output logic [5:0] code, output logic [5:0] cmp_code,
                          output integer clocks);
        real shift_before, shift_after, steering;
        logic [5:0] trim_before;
        logic short_before;
        integer short_falls;

        #(PERIOD_PS / 20.0);
        rst_n = 1'b1;
        clocks = 0;
        short_falls = 0;
        shift_before = lane.shift;
        trim_before = trim;
        while (done !== 1'b1 && clocks < DONE_LIMIT + 4) begin
            shift_before = lane.shift;
            trim_before = trim;
            short_before = cmp_short;
            cmp_code = cmp_trim;
            next_clock(1'b0);
            clocks = clocks + 1;
            if (clocks >= 2 && done === 1'b0 && cmp_en !== 1'b1)
                fail($sformatf("%s search, clock %0d: cmp_en is %b during the search",
                               which, clocks, cmp_en));
            if (clocks == 2 && cmp_short !== 1'b1)
                fail($sformatf("%s search: cmp_short is %b at the first decision", which, cmp_short));
            if (short_before === 1'b1 && cmp_short === 1'b0)
                short_falls = short_falls + 1;
            if (short_before === 1'b0 && cmp_short === 1'b1 && clocks > 2)
                fail($sformatf("%s search, clock %0d: cmp_short rose again", which, clocks));
            if (short_before === 1'b0 && clocks > 2 && cmp_trim !== cmp_code)
                fail($sformatf("%s search, clock %0d: cmp_trim moved after the comparator search",
                               which, clocks));
        end
        shift_after = lane.shift;
        code = trim;
        cmp_code = cmp_trim;
        if (clocks > clocks_worst)
            clocks_worst = clocks;

        if (done !== 1'b1) begin
            fail($sformatf("%s search: done not raised within %0d clocks", which, clocks));
        end else begin
            if (clocks > DONE_LIMIT)
                fail($sformatf("%s search: done after %0d clocks, limit %0d",
                               which, clocks, DONE_LIMIT));
            if (short_falls != 1 || cmp_short !== 1'b0)
                fail($sformatf("%s search: cmp_short fell %0d times and ends at %b",
                               which, short_falls, cmp_short));

            // Check the centring cell moves by half a step as done rises
            steering = (shift_after - shift_before) / TRIM_STEP_V
                       - ($itor(code) - $itor(trim_before));
            if (steering > 0.5 + STEERING_STEPS || steering < 0.5 - STEERING_STEPS)
                fail($sformatf("%s search: centring cell moved the shift %.6f steps at done, not 0.5",
                               which, steering));

            check_codes(which, code, cmp_code, shift_after);
        end
    endtask

    // Inside its range each search leaves its residual within half a step,
    // beyond it the code is at the right end
    task automatic check_codes(input string which, input logic [5:0] code, input logic [5:0] cmp_code,
                               input real shift);
        real threshold, cmp_steps, cmp_residual, lane_steps, residual_steps, output_limit;
        logic cmp_inside, lane_inside;

        // comparator, its inputs shorted
        threshold = lane.comparator_threshold(cmp_code, 1'b0);
        cmp_steps = cmp_offset / CMP_TRIM_STEP_V;
        cmp_residual = threshold / CMP_TRIM_STEP_V;
        cmp_inside = cmp_steps >= CMP_RANGE_LOW_STEPS && cmp_steps <= CMP_RANGE_HIGH_STEPS;
        if (cmp_steps > CMP_RANGE_HIGH_STEPS) begin
            if (cmp_code !== 6'd63)
                fail($sformatf("%s search: comparator code %0d beyond the high end, expected 63",
                               which, cmp_code));
        end else if (cmp_steps < CMP_RANGE_LOW_STEPS) begin
            if (cmp_code !== 6'd0)
                fail($sformatf("%s search: comparator code %0d beyond the low end, expected 0",
                               which, cmp_code));
        end else if (cmp_residual > 0.5 + TOLERANCE_STEPS || cmp_residual < -0.5 - TOLERANCE_STEPS) begin
            fail($sformatf("%s search: comparator code %0d leaves %.4f steps", which, cmp_code,
                           cmp_residual));
        end

        // lane, at the decision through the trimmed comparator
        lane_steps = (offset - threshold / FOLLOWER_1) / TRIM_STEP_V;
        residual_steps = (outp - outn - threshold) / (FOLLOWER_1 * TRIM_STEP_V);
        lane_inside = lane_steps >= RANGE_LOW_STEPS && lane_steps <= RANGE_HIGH_STEPS;
        if (lane_steps > RANGE_HIGH_STEPS) begin
            if (code !== 6'd0)
                fail($sformatf("%s search: code %0d beyond the high end, expected 0", which, code));
        end else if (lane_steps < RANGE_LOW_STEPS) begin
            if (code !== 6'd63)
                fail($sformatf("%s search: code %0d beyond the low end, expected 63", which, code));
        end else begin
            if (residual_steps > 0.5 + TOLERANCE_STEPS || residual_steps < -0.5 - TOLERANCE_STEPS)
                fail($sformatf("%s search: code %0d leaves %.4f steps", which, code, residual_steps));
            residual_sum = residual_sum + residual_steps;
            residual_count = residual_count + 1;
        end

        // offset that the ADC sees, half a lane step and half a comparator step at most
        if (cmp_inside && lane_inside) begin
            output_limit = 0.5 * TRIM_STEP_V + 0.5 * CMP_TRIM_STEP_V / FOLLOWER_1
                           + TOLERANCE_STEPS * TRIM_STEP_V;
            if (shift > output_limit || shift < -output_limit)
                fail($sformatf("%s search: output offset %.4f mV, limit %.4f mV", which,
                               shift * 1.0e3, output_limit * 1.0e3));
            if (shift > output_worst)
                output_worst = shift;
            if (-shift > output_worst)
                output_worst = -shift;
        end
    endtask

    // After done, toggle hold_cmp and check that nothing else moves
    task automatic idle(input string which, input logic [5:0] code, input logic [5:0] cmp_code);
        repeat (IDLE_CLOCKS) begin
            next_clock($dist_uniform(seed, 0, 1));
            if (done !== 1'b1)
                fail($sformatf("%s idle: done fell to %b", which, done));
            if (trim !== code)
                fail($sformatf("%s idle: trim moved from %0d to %0d", which, code, trim));
            if (cmp_trim !== cmp_code)
                fail($sformatf("%s idle: cmp_trim moved from %0d to %0d", which, cmp_code, cmp_trim));
            if (cmp_short !== 1'b0)
                fail($sformatf("%s idle: cmp_short is %b", which, cmp_short));
            if (cmp_en !== hold_cmp)
                fail($sformatf("%s idle: cmp_en is %b with hold_cmp %b", which, cmp_en, hold_cmp));
        end
    endtask

    // Offsets: both ranges' edges, just beyond them, random inside and beyond
    task automatic make_offsets;
        integer index;
        offsets[0] = RANGE_LOW_STEPS;      cmp_offsets[0] = 0.0;
        offsets[1] = RANGE_HIGH_STEPS;     cmp_offsets[1] = 0.0;
        offsets[2] = RANGE_LOW_STEPS - 0.001;  cmp_offsets[2] = 0.0;
        offsets[3] = RANGE_HIGH_STEPS + 0.001; cmp_offsets[3] = 0.0;
        offsets[4] = 0.0;  cmp_offsets[4] = CMP_RANGE_LOW_STEPS + 0.001;
        offsets[5] = 0.0;  cmp_offsets[5] = CMP_RANGE_HIGH_STEPS - 0.001;
        offsets[6] = 0.0;  cmp_offsets[6] = CMP_RANGE_LOW_STEPS - 0.001;
        offsets[7] = 0.0;  cmp_offsets[7] = CMP_RANGE_HIGH_STEPS + 0.001;
        offsets[8] = 2.0 * RANGE_LOW_STEPS;  cmp_offsets[8] = 2.0 * CMP_RANGE_HIGH_STEPS;
        offsets[9] = 2.0 * RANGE_HIGH_STEPS; cmp_offsets[9] = 2.0 * CMP_RANGE_LOW_STEPS;
        offsets[10] = 0.0; cmp_offsets[10] = 0.0;
        offsets[11] = -0.25; cmp_offsets[11] = 0.25;
        offset_count = 12;
        for (index = 0; index < INSIDE; index = index + 1) begin
            offsets[offset_count] = random_between(RANGE_LOW_STEPS / 2.0, RANGE_HIGH_STEPS / 2.0);
            cmp_offsets[offset_count] = random_between(CMP_RANGE_LOW_STEPS, CMP_RANGE_HIGH_STEPS);
            offset_count = offset_count + 1;
        end
        for (index = 0; index < BEYOND; index = index + 1) begin
            offsets[offset_count] = random_between(2.0 * RANGE_LOW_STEPS, RANGE_LOW_STEPS);
            cmp_offsets[offset_count] = random_between(CMP_RANGE_LOW_STEPS, CMP_RANGE_HIGH_STEPS) / 4.0;
            offsets[offset_count + 1] = random_between(RANGE_HIGH_STEPS, 2.0 * RANGE_HIGH_STEPS);
            cmp_offsets[offset_count + 1] = random_between(CMP_RANGE_HIGH_STEPS, 2.0 * CMP_RANGE_HIGH_STEPS);
            offset_count = offset_count + 2;
        end
    endtask

    initial begin
        integer index, clocks;
        logic [5:0] first_code, second_code, first_cmp_code, second_cmp_code;

        make_offsets();
        $display("nephold_cal_tb: %0d offset pairs, seed %0d, lane range %.2f to %.2f steps of %.4f mV",
                 offset_count, SEED, RANGE_LOW_STEPS, RANGE_HIGH_STEPS, TRIM_STEP_V * 1.0e3);
        $display("nephold_cal_tb: comparator range %.2f to %.2f steps of %.4f mV",
                 CMP_RANGE_LOW_STEPS, CMP_RANGE_HIGH_STEPS, CMP_TRIM_STEP_V * 1.0e3);

        // Power up in reset
        rst_n = 1'b0;
        next_clock(1'b0);

        for (index = 0; index < offset_count; index = index + 1) begin
            offset = offsets[index] * TRIM_STEP_V;
            cmp_offset = cmp_offsets[index] * CMP_TRIM_STEP_V;

            apply_reset("first");
            search("first", first_code, first_cmp_code, clocks);
            idle("first", first_code, first_cmp_code);

            // Reset again with no new power-up and search once more, with one
            // vote of each voted bit wrong
            apply_reset("second");
            flipping = 1'b1;
            search("second", second_code, second_cmp_code, clocks);
            flipping = 1'b0;
            if (second_code !== first_code || second_cmp_code !== first_cmp_code)
                fail($sformatf("second search with a wrong vote: codes %0d and %0d, first search found %0d and %0d",
                               second_code, second_cmp_code, first_code, first_cmp_code));
            idle("second", second_code, second_cmp_code);

            runs = runs + 2;
            if ((index + 1) % 50 == 0)
                $display("nephold_cal_tb: %0d of %0d offset pairs done, %0d failures so far",
                         index + 1, offset_count, failures);
        end

        // Check the residuals sit about zero, not about minus half a step
        if (residual_count == 0)
            fail("no offset inside the range was checked");
        else if (residual_sum / residual_count > CENTRE_STEPS
                 || residual_sum / residual_count < -CENTRE_STEPS)
            fail($sformatf("mean residual %.4f steps over %0d searches, not centred",
                           residual_sum / residual_count, residual_count));

        $display("nephold_cal_tb: %0d searches, longest %0d clocks to done, mean residual %.4f steps",
                 runs, clocks_worst, residual_count > 0 ? residual_sum / residual_count : 0.0);
        $display("nephold_cal_tb: worst output offset %.4f mV inside both ranges", output_worst * 1.0e3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
