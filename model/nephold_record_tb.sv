// Nephold model coherent record
`timescale 1ps/1fs

module nephold_record_tb;

    // record set from the command line
    parameter integer SAMPLES     = 64;
    parameter integer CYCLES      = 31;
    parameter integer SEED        = 1;
    parameter real    NOISE_SCALE = 1.0;
    parameter         RECORD      = "record.txt";

    localparam real PERIOD_PS       = 4000.0;
    localparam real EDGE_PS         = 40.0;
    localparam real STEP_PS         = 2.0;
    localparam real COMMON_MODE_V   = 1.0;
    localparam real AMPLITUDE_V     = 0.2;
    localparam integer FIRST_SAMPLE = 8;
    localparam real READ_BEFORE_PS  = 100.0;
    localparam real PI              = 3.141592653589793;

    logic clk;
    real  sourcep = COMMON_MODE_V;
    real  sourcen = COMMON_MODE_V;
    real  outp, outn;
    logic dec;
    real  frequency;
    integer file, sample;

    nephold_model #(.SEED(SEED), .NOISE_SCALE(NOISE_SCALE), .STEP_PS(STEP_PS)) lane (
        .clk     (clk),
        .sourcep (sourcep),
        .sourcen (sourcen),
        .offset  (0.0),
        .cmp_offset (0.0),
        .trim    (6'd32),
        .cmp_trim (6'd32),
        .cmp_short (1'b0),
        .done    (1'b1),
        .cmp_en  (1'b0),
        .outp    (outp),
        .outn    (outn),
        .dec     (dec)
    );

    // Clock high for track, each edge taken at its midpoint
    initial begin
        clk = 1'b0;
        #(EDGE_PS / 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2.0);
            clk = 1'b0;
            #(PERIOD_PS / 2.0);
        end
    end

    // Drive the sine from time zero
    initial frequency = CYCLES / (SAMPLES * PERIOD_PS * 1.0e-12);
    always #(STEP_PS) begin
        sourcep = COMMON_MODE_V + AMPLITUDE_V * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
        sourcen = COMMON_MODE_V - AMPLITUDE_V * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
    end

    // Read each held sample before the next track
    initial begin
        file = $fopen(RECORD, "w");
        if (file == 0) begin
            $display("nephold_record_tb: error: cannot open %s", RECORD);
            $finish;
        end
        #((FIRST_SAMPLE + 1) * PERIOD_PS - READ_BEFORE_PS);
        for (sample = 0; sample < SAMPLES; sample = sample + 1) begin
            $fdisplay(file, "%.12e", outp - outn);
            #(PERIOD_PS);
        end
        $fclose(file);
        $display("nephold_record_tb: wrote %0d samples to %s", SAMPLES, RECORD);
        $finish;
    end

endmodule
