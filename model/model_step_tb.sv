// ============================================================================
// model_step_tb.sv  Settle bench step on the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_step_tb;

    `include "model_phases.svh"

    // Times of the settle bench, ns: bias and hold from 200 ns to 1000 ns,
    // the judged amplify phase from 2299.5 ns, its sample 80 ns into it
    // and its final value at 2799 ns.
    localparam int  CYCLES     = 12;
    localparam real LAST_P2    = 500.1;
    localparam real T_JUDGE    = 2379.5;
    localparam real T_FINAL    = 2799.0;
    localparam real VOUT_STEP  = 0.8;

    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic en = 1'b0;
    logic hold = 1'b0;
    logic clk_en = 1'b0;
    logic gs1, gs0;
    real  vinp, vinn, voutp, voutn;
    real  gain;
    int   code;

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

    // gain pins and held input
    initial begin
        if (!$value$plusargs("gain=%d", code))
            code = 2;
        case (code)
            1: {gs1, gs0} = 2'b00;
            2: {gs1, gs0} = 2'b01;
            4: {gs1, gs0} = 2'b10;
            8: {gs1, gs0} = 2'b11;
            default: $fatal(1, "gain %0d is not 1, 2, 4 or 8", code);
        endcase
        gain = real'(code);
        vinp = dut.vcm + 0.5 * VOUT_STEP / gain;
        vinn = dut.vcm - 0.5 * VOUT_STEP / gain;
    end

    // phase clocks
    initial begin
        for (int k = 0; k < CYCLES; k++) begin
            #(P1_RISE) p1 = 1'b1;
            #(P1_FALL - P1_RISE) p1 = 1'b0;
            #(P2_RISE - P1_FALL) p2 = 1'b1;
            if (k == CYCLES - 1) begin
                #(LAST_P2) p2 = 1'b0;
            end else begin
                #(P2_FALL - P2_RISE) p2 = 1'b0;
                #(PERIOD - P2_FALL);
            end
        end
    end

    // control lines as after a wake
    initial begin
        #200 en = 1'b1;
        hold = 1'b1;
        #800 hold = 1'b0;
        clk_en = 1'b1;
    end

    // judged sample and final value
    real vjudge, vfinal;
    string wave_path;
    int wave;

    initial begin
        wave = 0;
        if ($value$plusargs("wave=%s", wave_path))
            wave = $fopen(wave_path, "w");
        #(T_JUDGE) vjudge = voutp - voutn;
        #(T_FINAL - T_JUDGE) vfinal = voutp - voutn;
        $display("err_pct = %.6g", 100.0 * $abs(vjudge - vfinal) / $abs(vfinal));
        $display("vout_final = %.6g", vfinal);
        if (wave != 0)
            $fclose(wave);
        $finish;
    end

    always #0.1 if (wave != 0 && $realtime >= 2299.0) $fwrite(wave, "%.4f %.9g\n", $realtime, voutp - voutn);

endmodule
