// ============================================================================
// stage_tb.sv  Sequencer and stage model, self-checking testbench
// ============================================================================

`timescale 1ns / 1ps

module stage_tb;

    // ------------------------------------------------------------------------
    // Clocks and limits
    // ------------------------------------------------------------------------

    localparam int  PERIOD       = 200;
    localparam int  P1_HIGH      = 95;
    localparam int  P2_RISE      = 100;
    localparam int  P2_HIGH      = 95;
    localparam int  SAMPLE_DELAY = 80;
    localparam int  INPUT_DELAY  = 20;
    localparam int  SETTLE       = 2;
    localparam int  CYCLE_LIMIT  = 1500;
    localparam int  STALE_MAX    = 3;
    localparam int  READY_LIMIT  = 14;
    localparam int  GAIN_RETURN  = 7;
    localparam int  SAMPLES_MIN  = 200;

    localparam real WAKE_BUDGET  = 2000.0;
    localparam real GAIN_ERROR   = 0.01;
    localparam real GAIN_ERROR_8 = 0.05;
    localparam real NOISE_FLOOR  = 0.5e-3;
    localparam real PD_LEVEL     = 0.0;
    localparam real PD_TOLERANCE = 1.0e-3;
    localparam real INPUT_CM     = 0.9;
    localparam real INPUT_SCALE  = 0.1;

    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic pd = 1'b0;
    logic g1 = 1'b0;
    logic g0 = 1'b0;

    logic en, byp, hold, clk_en, ready, gs1, gs0;

    real vinp = INPUT_CM;
    real vinn = INPUT_CM;
    real voutp;
    real voutn;

    wire [1:0] gs   = {gs1, gs0};
    wire [1:0] pins = {g1, g0};

    seq sequencer (
        .p1     (p1),
        .pd     (pd),
        .g1     (g1),
        .g0     (g0),
        .en     (en),
        .byp    (byp),
        .hold   (hold),
        .clk_en (clk_en),
        .ready  (ready),
        .gs1    (gs1),
        .gs0    (gs0)
    );

    pga_model stage (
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

    int         failures      = 0;
    int         samples       = 0;
    int         ready_samples = 0;
    int         wakes         = 0;
    int         gain_changes  = 0;
    int         stale_run     = 0;
    int         input_index   = 0;
    logic       armed         = 1'b0;
    logic       ready_before  = 1'b0;
    logic       waking        = 1'b0;
    logic [1:0] ready_code    = 2'b00;
    real        input_held    = 0.0;
    real        release_time  = 0.0;
    real        wake_worst    = 0.0;

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------

    task automatic report_failure(input string message);
        failures = failures + 1;
        $display("FAIL %0d ns: %s", $time, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real gain_of(input logic [1:0] code);
        case (code)
            2'b00:   return 1.0;
            2'b01:   return 2.0;
            2'b10:   return 4.0;
            default: return 8.0;
        endcase
    endfunction

    // A NaN output compares false, so every bound is written as a pass test.
    task automatic check_power_down(input string where);
        if (en !== 1'b0 || ready !== 1'b0 || hold !== 1'b0 || clk_en !== 1'b0 || byp !== 1'b0)
            report_failure($sformatf("%s: en %b byp %b hold %b clk_en %b ready %b with pd high",
                                     where, en, byp, hold, clk_en, ready));
        if (!(magnitude(voutp - PD_LEVEL) <= PD_TOLERANCE) || !(magnitude(voutn - PD_LEVEL) <= PD_TOLERANCE))
            report_failure($sformatf("%s: outputs %.4f %.4f V with pd high, expected %.1f V",
                                     where, voutp, voutn, PD_LEVEL));
    endtask

    // ------------------------------------------------------------------------
    // Phase clocks
    // ------------------------------------------------------------------------

    initial begin
        repeat (CYCLE_LIMIT) begin
            p1 = 1'b1;
            #(P1_HIGH) p1 = 1'b0;
            #(P2_RISE - P1_HIGH) p2 = 1'b1;
            #(P2_HIGH) p2 = 1'b0;
            #(PERIOD - P2_RISE - P2_HIGH);
        end
        $display("ERROR watchdog: no end after %0d p1 cycles", CYCLE_LIMIT);
        $fatal(1, "watchdog");
    end

    // ------------------------------------------------------------------------
    // Differential input
    // ------------------------------------------------------------------------

    // A new level is applied in every amplify phase, after the input switches
    // have opened, so a stage that tracks instead of sampling is caught.
    function automatic real input_level(input int index);
        case (index % 8)
            0:       return  1.00;
            1:       return -0.55;
            2:       return  0.80;
            3:       return -0.90;
            4:       return  0.65;
            5:       return -0.70;
            6:       return  0.50;
            default: return -1.00;
        endcase
    endfunction

    always @(posedge p2) begin
        #(INPUT_DELAY);
        input_index = input_index + 1;
        vinp = INPUT_CM + 0.5 * INPUT_SCALE * input_level(input_index);
        vinn = INPUT_CM - 0.5 * INPUT_SCALE * input_level(input_index);
    end

    always @(negedge p1) input_held = vinp - vinn;

    // ------------------------------------------------------------------------
    // Sampling instant
    // ------------------------------------------------------------------------

    always @(posedge pd) begin
        armed  = 1'b1;
        waking = 1'b0;
    end

    always @(negedge pd) begin
        waking       = 1'b1;
        release_time = $realtime;
    end

    // Gain tolerance
    // With the typical table of the extracted core the model reads up to
    // 0.2% low at gains 1 to 4 and up to 2.7% low at gain 8, which does not
    // settle in 80 ns. The bench judges which gain reaches the output, so it
    // allows 1%, and 5% at gain 8, far inside the factor of 2 between codes.
    // The 0.5 mV floor covers the sampled kT/C noise, 65 uV at the input.
    task automatic check_sample;
        real        output_difference;
        real        expected;
        real        tolerance;
        real        wake_time;
        logic [1:0] code;

        code              = gs;
        output_difference = voutp - voutn;
        samples           = samples + 1;

        if (pd) begin
            check_power_down("sample");
            stale_run = 0;
        end else if (ready === 1'b1) begin
            ready_samples = ready_samples + 1;
            expected      = gain_of(code) * input_held;
            tolerance     = (code === 2'b11 ? GAIN_ERROR_8 : GAIN_ERROR) * magnitude(expected) + NOISE_FLOOR;
            if ((^code) === 1'bx)
                report_failure($sformatf("ready high with gs %b", code));
            else if (!(magnitude(output_difference - expected) <= tolerance))
                report_failure($sformatf("output %.5f V with gs %b and input %.5f V, expected %.5f +- %.5f V",
                                         output_difference, code, input_held, expected, tolerance));

            // Handshake
            if (ready_before && code !== ready_code)
                report_failure($sformatf("gs moved %b -> %b while ready stayed high", ready_code, code));
            if (!ready_before && code !== pins)
                report_failure($sformatf("ready rose with gs %b while the pins hold %b", code, pins));
            if (code !== pins)
                stale_run = stale_run + 1;
            else
                stale_run = 0;
            if (stale_run > STALE_MAX)
                report_failure($sformatf("%0d samples in a row with ready high, gs %b and pins %b",
                                         stale_run, code, pins));

            // Wake time
            if (waking) begin
                wake_time = $realtime - release_time;
                waking    = 1'b0;
                wakes     = wakes + 1;
                if (wake_time > wake_worst)
                    wake_worst = wake_time;
                $display("wake: first sample after ready %.1f ns after pd release", wake_time);
                if (!(wake_time <= WAKE_BUDGET))
                    report_failure($sformatf("wake took %.1f ns, budget %.1f ns", wake_time, WAKE_BUDGET));
            end
            ready_code = code;
        end else begin
            stale_run = 0;
        end

        ready_before = !pd && ready === 1'b1;
    endtask

    always @(posedge p2) begin
        #(SAMPLE_DELAY);
        if (armed)
            check_sample();
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic edges(input int count);
        repeat (count) @(posedge p1);
        #(SETTLE);
    endtask

    task automatic wait_ready(input string where);
        int count;

        count = 0;
        while (ready !== 1'b1 && count < READY_LIMIT) begin
            edges(1);
            count++;
        end
        if (ready !== 1'b1)
            report_failure($sformatf("%s: ready still low %0d p1 edges on", where, READY_LIMIT));
    endtask

    // Releases pd an offset after a p1 edge, the pins already at the code.
    task automatic wake(input logic [1:0] code, input int offset, input string where);
        {g1, g0} = code;
        edges(2);
        #(offset - SETTLE);
        pd = 1'b0;
        wait_ready(where);
        edges(4);
        if (waking)
            report_failure($sformatf("%s: no sample with ready high after the release", where));
        if (gs !== code)
            report_failure($sformatf("%s: gs %b after the wake, expected %b", where, gs, code));
    endtask

    task automatic reach(input logic [1:0] code);
        if (pins !== code || ready !== 1'b1) begin
            {g1, g0} = code;
            edges(1);
            wait_ready($sformatf("return to %b", code));
            edges(2);
        end
    endtask

    // The first pin changes an offset after a p1 edge and the second one
    // p1 cycle later. A first bit of -1 changes both pins at once. Ready
    // returns on the seventh p1 edge after the last pin change: two
    // synchroniser edges, the register edge, two of hold and two open.
    task automatic change_gain(input logic [1:0] old_code, input logic [1:0] new_code,
                               input int first_bit, input int offset);
        logic [1:0] middle;
        string      where;
        int         count;
        logic       fallen;

        reach(old_code);
        middle = new_code;
        if (first_bit >= 0) begin
            middle = old_code;
            middle[first_bit] = new_code[first_bit];
        end
        where = $sformatf("%b -> %b -> %b at %0d ns", old_code, middle, new_code, offset);
        gain_changes = gain_changes + 1;

        edges(1);
        #(offset - SETTLE);
        {g1, g0} = middle;
        if (first_bit >= 0) begin
            #(PERIOD);
            {g1, g0} = new_code;
        end

        count  = 0;
        fallen = 1'b0;
        while (count < READY_LIMIT && !(fallen && ready === 1'b1)) begin
            edges(1);
            count++;
            if (ready !== 1'b1)
                fallen = 1'b1;
        end
        if (!fallen)
            report_failure($sformatf("%s: ready never fell", where));
        else if (ready !== 1'b1)
            report_failure($sformatf("%s: ready still low %0d p1 edges on", where, READY_LIMIT));
        else if (count > GAIN_RETURN)
            report_failure($sformatf("%s: ready returned %0d p1 edges after the last pin change, expected at most %0d",
                                     where, count, GAIN_RETURN));
        edges(3);
        if (gs !== new_code)
            report_failure($sformatf("%s: gs %b at the end", where, gs));
    endtask

    // Pd rises an offset after a p1 edge and must clear the stage at once.
    task automatic power_down(input int offset, input string where);
        @(posedge p1);
        #(offset);
        pd = 1'b1;
        #1;
        check_power_down(where);
        edges(3);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-down from the start
        {g1, g0} = 2'b01;
        #(P2_RISE - 50);
        pd = 1'b1;
        #1;
        check_power_down("first pd");
        edges(4);

        // Wake, release just after an edge
        wake(2'b01, SETTLE, "wake at gain 2");
        edges(8);

        // Skewed and plain gain changes
        change_gain(2'b01, 2'b10, 1,  40);
        change_gain(2'b01, 2'b10, 0, 140);
        change_gain(2'b00, 2'b11, 1, 140);
        change_gain(2'b00, 2'b11, 0,  40);
        change_gain(2'b11, 2'b00, 1, PERIOD - 3);
        change_gain(2'b11, 2'b00, 0, SETTLE + 1);
        change_gain(2'b10, 2'b01, -1, 60);
        change_gain(2'b01, 2'b11, -1, 170);

        // Power-down in mid-phase, then a new wake
        power_down(40, "pd during p1");
        wake(2'b11, 140, "wake at gain 8 after pd during p1");
        power_down(P2_RISE + 40, "pd during p2");
        wake(2'b00, PERIOD - 3, "wake at gain 1 after pd during p2");

        // Power-down inside the wake hold
        {g1, g0} = 2'b10;
        edges(1);
        wait_ready("code 10 before the wake test");
        power_down(60, "pd before the hold test");
        {g1, g0} = 2'b10;
        edges(1);
        pd = 1'b0;
        edges(4);
        if (hold !== 1'b1)
            report_failure("not in the wake hold four edges after the release");
        power_down(P2_RISE + 60, "pd during the wake hold");
        wake(2'b10, SETTLE, "wake at gain 4 after pd during the hold");
        edges(4);

        // Totals
        $display("checked %0d samples, %0d with ready high, %0d wakes, %0d gain changes, worst wake %.1f ns",
                 samples, ready_samples, wakes, gain_changes, wake_worst);
        if (samples < SAMPLES_MIN)
            report_failure($sformatf("only %0d samples checked, expected at least %0d", samples, SAMPLES_MIN));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
