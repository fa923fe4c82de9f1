// nephold calibration for d_cosim

// Keep one vector each way, because vlnggen reorders separate ports.
module nephold_cal_cosim (
    input  logic [3:0]  in,
    output logic [14:0] out
);

    nephold_cal calibration (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .dec       (in[2]),
        .hold_cmp  (in[3]),
        .trim      (out[5:0]),
        .cmp_trim  (out[11:6]),
        .cmp_short (out[12]),
        .cmp_en    (out[13]),
        .done      (out[14])
    );

endmodule
