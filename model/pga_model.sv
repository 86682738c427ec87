// ============================================================================
// pga_model.sv  Real-number model of the switched-capacitor stage
// ============================================================================

`timescale 1ns / 1ps

module pga_model (
    input  logic p1,
    input  logic p2,
    input  logic en,
    input  logic hold,
    input  logic clk_en,
    input  logic gs1,
    input  logic gs0,
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn
);

    localparam real BOLTZMANN    = 1.380649e-23;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real PI           = 3.14159265358979;
    localparam real STEP_NS      = 0.1;

    // ------------------------------------------------------------------------
    // Parameter table
    // ------------------------------------------------------------------------

    // One corner's block figures, each per gain where the kick differs:
    // the loop crossover and phase margin, the feedback factor, the OTA's
    // transconductance and slew current at the kicked bias, and the OTA's
    // DC gain at five differential output levels.
    real vcm;
    real temp_c;
    real c_sample;
    real c_parasitic;
    real fc_hz       [4];
    real pm_deg      [4];
    real beta        [4];
    real gm          [4];
    real slew_current[4];
    real swing       [5];
    real ota_gain    [5];

    string names [$];
    real   values[$];
    string table_path;
    bit    noise_on;
    int    seed;

    function automatic real entry(input string name);
        foreach (names[k])
            if (names[k] == name)
                return values[k];
        $fatal(1, "model table %s has no entry %s", table_path, name);
        return 0.0;
    endfunction

    function automatic string gain_name(input string figure, input int index);
        return $sformatf("%s_g%0d", figure, 1 << index);
    endfunction

    initial begin
        int    file;
        int    count;
        string line;
        string name;
        real   value;

        if (!$value$plusargs("model_table=%s", table_path))
            table_path = "model/tables/typical.tbl";
        if (!$value$plusargs("model_noise=%d", noise_on))
            noise_on = 1'b1;
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;

        file = $fopen(table_path, "r");
        if (file == 0)
            $fatal(1, "model table %s cannot be opened", table_path);
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 0 && $sscanf(line, "%s %f", name, value) == 2 && name.substr(0, 0) != "#") begin
                names.push_back(name);
                values.push_back(value);
            end
        end
        $fclose(file);

        vcm         = entry("vcm");
        temp_c      = entry("temp_c");
        c_sample    = entry("c_sample");
        c_parasitic = entry("c_parasitic");
        for (int k = 0; k < 4; k++) begin
            fc_hz[k]        = entry(gain_name("fc", k));
            pm_deg[k]       = entry(gain_name("pm", k));
            beta[k]         = entry(gain_name("beta", k));
            gm[k]           = entry(gain_name("gm", k));
            slew_current[k] = entry(gain_name("slew", k));
        end
        // Each element is set alone, because Verilator fills only the
        // first element of an assignment pattern of function calls.
        swing[0]    = -0.8;
        swing[1]    = -0.5;
        swing[2]    =  0.0;
        swing[3]    =  0.5;
        swing[4]    =  0.8;
        ota_gain[0] = entry("gain_m800");
        ota_gain[1] = entry("gain_m500");
        ota_gain[2] = entry("gain_0");
        ota_gain[3] = entry("gain_p500");
        ota_gain[4] = entry("gain_p800");
    end

    // ------------------------------------------------------------------------
    // Gaussian draws
    // ------------------------------------------------------------------------

    // A local xorshift keeps the draws equal in every simulator.
    int unsigned state = 32'h1234_5678;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    initial begin
        #0;
        state = state ^ int'(seed);
        repeat (8) void'(uniform());
    end

    // ------------------------------------------------------------------------
    // OTA gain against output swing
    // ------------------------------------------------------------------------

    // The bench gives the incremental gain A(v) = dv / dvx at each level,
    // and 1/A is taken as linear between levels and flat past the outer
    // ones. The OTA's input then sits at vx(v), the integral of 1/A from
    // 0 to v, which this returns.
    function automatic real input_error(input real v);
        real total;
        real low;
        real high;
        real slope;
        total = 0.0;
        for (int k = 0; k < 4; k++) begin
            low  = swing[k];
            high = swing[k + 1];
            slope = (1.0 / ota_gain[k + 1] - 1.0 / ota_gain[k]) / (high - low);
            if (v > 0.0 && low < v && high > 0.0)
                total += segment(k, low > 0.0 ? low : 0.0, high < v ? high : v, slope);
            if (v < 0.0 && high > v && low < 0.0)
                total -= segment(k, low > v ? low : v, high < 0.0 ? high : 0.0, slope);
        end
        if (v > swing[4])
            total += (v - swing[4]) / ota_gain[4];
        if (v < swing[0])
            total += (v - swing[0]) / ota_gain[0];
        return total;
    endfunction

    // integral of 1/A over [from, to] within segment k
    function automatic real segment(input int k, input real from, input real to, input real slope);
        real start;
        start = 1.0 / ota_gain[k] + slope * (from - swing[k]);
        return (to - from) * (start + 0.5 * slope * (to - from));
    endfunction

    // ------------------------------------------------------------------------
    // Amplify-phase loop
    // ------------------------------------------------------------------------

    // The two-pole loop T(s) = wu / s / (1 + s / wp) meets the measured
    // crossover wc and phase margin when wp = wc / tan(90 deg - pm) and
    // wu = wc sqrt(1 + (wc / wp)^2). The output capacitance then follows
    // from wu = beta gm / C_L.
    int  code;
    real gain_ideal;
    real beta_now;
    real gm_now;
    real slew_now;
    real pole_now;
    real load_now;
    int  substeps;

    task automatic select_gain(input int index);
        real wc;
        real wu;
        code       = index;
        gain_ideal = real'(1 << index);
        beta_now   = beta[index];
        gm_now     = gm[index];
        slew_now   = slew_current[index];
        wc         = 2.0 * PI * fc_hz[index];
        pole_now   = wc / $tan((90.0 - pm_deg[index]) * PI / 180.0);
        wu         = wc * $sqrt(1.0 + (wc / pole_now) ** 2);
        load_now   = beta_now * gm_now / wu;
        substeps   = int'($ceil(pole_now * STEP_NS * 1e-9 / 0.5));
        if (substeps < 1)
            substeps = 1;
    endtask

    // State: the sampled differential input, the OTA's differential output
    // current after its folding pole, and the differential output.
    real vsample;
    real current;
    real vout;

    // The pair current is limited by the tail current, and the output
    // node carries the current of its finite gain, gm vx(v).
    function automatic real pair_current(input real v);
        real vx;
        vx = beta_now * (gain_ideal * vsample - v);
        return slew_now * $tanh(gm_now * vx / slew_now);
    endfunction

    function automatic real output_slope(input real v, input real i);
        return (i - gm_now * input_error(v)) / load_now;
    endfunction

    function automatic real current_slope(input real v, input real i);
        return pole_now * (pair_current(v) - i);
    endfunction

    // Runge-Kutta step over dt seconds
    task automatic amplify_step(input real dt);
        real dv1, di1, dv2, di2, dv3, di3, dv4, di4;
        dv1 = output_slope(vout, current);
        di1 = current_slope(vout, current);
        dv2 = output_slope(vout + 0.5 * dt * dv1, current + 0.5 * dt * di1);
        di2 = current_slope(vout + 0.5 * dt * dv1, current + 0.5 * dt * di1);
        dv3 = output_slope(vout + 0.5 * dt * dv2, current + 0.5 * dt * di2);
        di3 = current_slope(vout + 0.5 * dt * dv2, current + 0.5 * dt * di2);
        dv4 = output_slope(vout + dt * dv3, current + dt * di3);
        di4 = current_slope(vout + dt * dv3, current + dt * di3);
        vout    = vout + dt / 6.0 * (dv1 + 2.0 * dv2 + 2.0 * dv3 + dv4);
        current = current + dt / 6.0 * (di1 + 2.0 * di2 + 2.0 * di3 + di4);
    endtask

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    logic sampling;
    logic amplifying;
    assign sampling   = en && !hold && clk_en && p1;
    assign amplifying = en && !hold && clk_en && p2;

    initial begin
        vsample = 0.0;
        current = 0.0;
        vout    = 0.0;
        select_gain(0);
    end

    // Sampled kT/C, differential, on the sampling and summing-node
    // capacitance, referred to the input
    always @(negedge sampling) begin
        vsample = vinp - vinn;
        if (noise_on)
            vsample += gaussian() * $sqrt(2.0 * BOLTZMANN * (temp_c + ZERO_CELSIUS)
                                          * (c_sample + c_parasitic)) / c_sample;
    end

    // The output is reset while the stage samples or is held, and
    // integrated in fixed steps from the start of each amplify phase. A
    // far folding pole takes substeps, which keep Runge-Kutta stable.
    always @(posedge sampling or posedge hold or negedge en) begin
        vout    = 0.0;
        current = 0.0;
    end

    always @(posedge amplifying) begin
        select_gain({gs1, gs0});
        while (amplifying) begin
            #(STEP_NS);
            if (amplifying)
                repeat (substeps) amplify_step(STEP_NS * 1e-9 / substeps);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    always_comb begin
        if (!en) begin
            voutp = 0.0;
            voutn = 0.0;
        end else begin
            voutp = vcm + 0.5 * vout;
            voutn = vcm - 0.5 * vout;
        end
    end

endmodule
