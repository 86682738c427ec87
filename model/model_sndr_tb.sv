// ============================================================================
// model_sndr_tb.sv  Coherent sine record on the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_sndr_tb;

    `include "model_phases.svh"

    localparam real T_SAMPLE = 80.0;
    localparam real PI       = 3.14159265358979;

    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic en = 1'b1;
    logic hold = 1'b1;
    logic clk_en = 1'b0;
    logic gs1, gs0;
    real  vinp, vinn, voutp, voutn;

    pga_model dut (
        .p1     (p1),
        .p2     (p2),
        .en     (en),
        .hold   (hold),
        .clk_en (clk_en),
        .gs1    (gs1),
        .gs0    (gs0),
        .vinp   (vinp),
        .vinn   (vinn),
        .voutp  (voutp),
        .voutn  (voutn)
    );

    // ------------------------------------------------------------------------
    // Record settings
    // ------------------------------------------------------------------------

    int    samples;
    int    cycles;
    int    warmup;
    int    gain;
    real   vout_pp;
    real   amplitude;
    real   frequency;
    string samples_path;

    initial begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("warmup=%d", warmup) || !$value$plusargs("gain=%d", gain)
                || !$value$plusargs("vout_pp=%f", vout_pp)
                || !$value$plusargs("samples_file=%s", samples_path))
            $fatal(1, "record needs +samples +cycles +warmup +gain +vout_pp +samples_file");
        case (gain)
            1: {gs1, gs0} = 2'b00;
            2: {gs1, gs0} = 2'b01;
            4: {gs1, gs0} = 2'b10;
            8: {gs1, gs0} = 2'b11;
            default: $fatal(1, "gain %0d is not 1, 2, 4 or 8", gain);
        endcase
        amplitude = 0.5 * vout_pp / real'(gain);
        frequency = real'(cycles) / real'(samples) / PERIOD;
    end

    // ------------------------------------------------------------------------
    // Input, clocks and samples
    // ------------------------------------------------------------------------

    // The input is written 0.1 ns ahead of each sampling edge, where the
    // model reads it.
    task automatic drive_input;
        real phase;
        phase = 2.0 * PI * frequency * ($realtime + 0.1);
        vinp  = dut.vcm + 0.5 * amplitude * $sin(phase);
        vinn  = dut.vcm - 0.5 * amplitude * $sin(phase);
    endtask

    initial begin
        int file;
        #(PERIOD) hold = 1'b0;
        clk_en = 1'b1;
        file = $fopen(samples_path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", samples_path);
        for (int k = 0; k < warmup + samples; k++) begin
            #(P1_RISE) p1 = 1'b1;
            #(P1_FALL - P1_RISE - 0.1) drive_input();
            #0.1 p1 = 1'b0;
            #(P2_RISE - P1_FALL) p2 = 1'b1;
            #(T_SAMPLE);
            if (k >= warmup)
                $fwrite(file, "%.12g\n", voutp - voutn);
            #(P2_FALL - P2_RISE - T_SAMPLE) p2 = 1'b0;
            #(PERIOD - P2_FALL);
        end
        $fclose(file);
        $display("samples_written = %0d", samples);
        $finish;
    end

endmodule
