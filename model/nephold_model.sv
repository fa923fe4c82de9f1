// Nephold lane model
`timescale 1ps/1fs

module nephold_model #(
    parameter integer SEED        = 1,
    parameter real    NOISE_SCALE = 1.0,
    parameter real    STEP_PS     = 2.0
) (
    input  logic       clk,
    input  real        sourcep,
    input  real        sourcen,
    input  real        offset,
    input  real        cmp_offset,
    input  logic [5:0] trim,
    input  logic [5:0] cmp_trim,
    input  logic       cmp_short,
    input  logic       done,
    input  logic       cmp_en,
    output real        outp,
    output real        outn,
    output logic       dec
);

    // block figures at one corner, written by benches/model.py
    `include "nephold_params.svh"

    real    holdp = FIT_CENTRE_V;
    real    holdn = FIT_CENTRE_V;
    real    heldp = FIT_CENTRE_V;
    real    heldn = FIT_CENTRE_V;
    real    sampled_sourcep = FIT_CENTRE_V;
    real    sampled_sourcen = FIT_CENTRE_V;
    real    previousp = FIT_CENTRE_V;
    real    previousn = FIT_CENTRE_V;
    real    noisep = 0.0;
    real    noisen = 0.0;
    real    shift;
    logic   tracking = 1'b0;
    integer seed = SEED;

    initial dec = 1'b0;

    function automatic real on_resistance(input real level);
        real x;
        x = level - FIT_CENTRE_V;
        return RON_0 + x * (RON_1 + x * (RON_2 + x * RON_3));
    endfunction

    function automatic real pedestal(input real level);
        real x;
        x = level - FIT_CENTRE_V;
        return PEDESTAL_0 + x * (PEDESTAL_1 + x * (PEDESTAL_2 + x * PEDESTAL_3));
    endfunction

    function automatic real follower(input real level);
        real x;
        x = level - FIT_CENTRE_V;
        return FOLLOWER_0 + x * (FOLLOWER_1 + x * (FOLLOWER_2 + x * (FOLLOWER_3
               + x * (FOLLOWER_4 + x * FOLLOWER_5))));
    endfunction

    // Track: each hold node charges through the source and the switch,
    // dv/dt = (source - v) / ((Rsource + Ron(v)) * Chold), solved exactly
    // over one step for a source that moves linearly within it
    function automatic real charge_step(input real source, input real previous, input real level);
        real tau, slope;
        tau   = (SOURCE_OHMS + on_resistance(level)) * HOLD_FARADS;
        slope = (source - previous) / (STEP_PS * 1.0e-12);
        return source - slope * tau
               + (level - previous + slope * tau) * $exp(-STEP_PS * 1.0e-12 / tau);
    endfunction

    // Step the hold nodes: charge in track, sample when the clock has
    // fallen, and in hold add feedthrough of the input's change since then
    always #(STEP_PS) begin
        if (clk) begin
            holdp = charge_step(sourcep, previousp, holdp);
            holdn = charge_step(sourcen, previousn, holdn);
        end else if (tracking) begin
            sample();
        end else begin
            holdp = heldp + FEEDTHROUGH * (sourcep - sampled_sourcep);
            holdn = heldn + FEEDTHROUGH * (sourcen - sampled_sourcen);
        end
        tracking = clk;
        previousp = sourcep;
        previousn = sourcen;
        outputs();
    end

    // Hold the last tracked value with its pedestal, and draw fresh noise
    task automatic sample;
        heldp = holdp + pedestal(holdp);
        heldn = holdn + pedestal(holdn);
        sampled_sourcep = sourcep;
        sampled_sourcen = sourcen;
        noisep = NOISE_SCALE * NOISE_RMS_V / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        noisen = NOISE_SCALE * NOISE_RMS_V / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        holdp = heldp;
        holdn = heldn;
    endtask

    // Followers, with offset and trim referred to the input
    // Raising the code raises outp - outn. The centring half unit moves from
    // outn to outp when done rises, which shifts the result by half a step.
    task automatic outputs;
        shift = offset + TRIM_STEP_V * ($itor(trim) - 31.5 + (done ? 0.25 : -0.25));
        outp = follower(holdp + shift / 2.0) + noisep;
        outn = follower(holdn - shift / 2.0) + noisen;
    endtask

    // Comparator threshold at its inputs, with its own offset and trim
    // Raising its code lowers the threshold. Its centring half unit raises the
    // threshold while the inputs are shorted and lowers it afterwards.
    function automatic real comparator_threshold(input logic [5:0] code, input logic shorted);
        return cmp_offset - CMP_TRIM_STEP_V * ($itor(code) - 31.5 + (shorted ? -0.25 : 0.25));
    endfunction

    // Comparator, strobed early in hold while enabled; its latch keeps the decision
    // With its inputs shorted inside the block it sees no difference at all.
    always @(negedge clk) begin
        if (cmp_en) begin
            #(2.0 * STEP_PS);
            dec <= ((cmp_short ? 0.0 : outp - outn) > comparator_threshold(cmp_trim, cmp_short));
        end
    end

endmodule
