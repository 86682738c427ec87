// ============================================================================
// seq_tb.sv  Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;

    // ------------------------------------------------------------------------
    // Clocks and limits
    // ------------------------------------------------------------------------

    localparam int PERIOD      = 200;
    localparam int P1_HIGH     = 95;
    localparam int P2_RISE     = 100;
    localparam int P2_HIGH     = 95;
    localparam int CYCLE_LIMIT = 3000;
    localparam int STALE_MAX   = 3;
    localparam int SETTLE      = 2;
    localparam int OPEN_CYCLES = 2;

    // Bits of the output word
    localparam int EN     = 6;
    localparam int BYP    = 5;
    localparam int HOLD   = 4;
    localparam int CLK_EN = 3;
    localparam int READY  = 2;

    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic pd = 1'b0;
    logic g1 = 1'b0;
    logic g0 = 1'b0;

    wire en, byp, hold, clk_en, ready, gs1, gs0;

    wire [6:0] outs = {en, byp, hold, clk_en, ready, gs1, gs0};
    wire [1:0] gs   = {gs1, gs0};
    wire [1:0] pins = {g1, g0};

    seq dut (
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

    string  test_name;
    integer seed;
    int     errors       = 0;
    int     edge_index   = 0;
    time    edge_time    = 0;
    logic   armed        = 1'b0;
    logic   completed    = 1'b0;
    int     stale_phases = 0;
    int     stale_run    = 0;
    int     stale_peak   = 0;

    logic [1:0] pins_at [0:2];
    logic [6:0] trace   [0:15];
    logic [6:0] history [0:63];

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------

    task automatic error(input string message);
        errors = errors + 1;
        $display("ERROR %0d ns edge %0d: %s", $time, edge_index, message);
    endtask

    task automatic expect_bit(input int index, input int bit_pos, input logic value, input string name);
        if (trace[index][bit_pos] !== value)
            error($sformatf("%s is %b after edge +%0d, expected %b", name, trace[index][bit_pos], index, value));
    endtask

    task automatic expect_gain(input int index, input logic [1:0] code);
        if (trace[index][1:0] !== code)
            error($sformatf("gs is %b after edge +%0d, expected %b", trace[index][1:0], index, code));
    endtask

    // Hold has dropped at edge +first: ready waits the open interval.
    task automatic expect_open(input int first, input logic [1:0] code);
        for (int index = first; index < first + OPEN_CYCLES; index++) begin
            expect_bit(index, BYP, 1'b0, "byp");
            expect_bit(index, HOLD, 1'b0, "hold");
            expect_bit(index, CLK_EN, 1'b1, "clk_en");
            expect_bit(index, READY, 1'b0, "ready");
        end
        expect_bit(first + OPEN_CYCLES, READY, 1'b1, "ready");
        expect_gain(first + OPEN_CYCLES, code);
    endtask

    task automatic finish_test;
        if (errors == 0 && completed)
            $display("PASS %s", test_name);
        else
            $fatal(1, "FAIL %s: %0d errors", test_name, errors);
        $finish;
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
        error($sformatf("watchdog: no end after %0d p1 cycles", CYCLE_LIMIT));
        finish_test();
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(posedge pd) armed = 1'b1;

    // Handshake rule
    // At edge k the first synchroniser stage takes the pins, and the second
    // stage takes what the first held. The state compares gs with the second
    // stage, so ready can be high after edge k only if gs equals the pins
    // sampled at edge k-2. A new code written after edge k and held across the
    // next edges meets ready high with the old gs in the amplify phases of
    // cycles k, k+1 and k+2 at most, and ready is low from edge k+3. A code
    // written just after a p1 edge gives exactly three such phases. Glitches
    // that no p1 edge samples are outside the rule, so every test holds each
    // code across at least one edge.
    //
    // The monitor reads the outputs 1 ns after the edge and the tests act
    // SETTLE ns after it, so neither races the other or the flops.
    always @(posedge p1) begin : edge_monitor
        logic [6:0] previous;
        logic [6:0] current;

        previous   = outs;
        edge_index = edge_index + 1;
        edge_time  = $time;
        pins_at[2] = pins_at[1];
        pins_at[1] = pins_at[0];
        pins_at[0] = pins;

        #1;
        current = outs;
        history[edge_index % 64] = current;
        if (armed) begin
            if ((^current) === 1'bx)
                error($sformatf("unknown output %b", current));
            else if (pd) begin
                if (current !== 7'b0)
                    error($sformatf("outputs %b with pd high", current));
            end else begin
                if (current[BYP] !== current[HOLD])
                    error("byp and hold differ");
                if ((current[BYP] || current[CLK_EN] || current[READY]) && !current[EN])
                    error("byp, clk_en or ready high without en");
                if (current[READY] && (current[HOLD] || !current[CLK_EN]))
                    error("ready high with hold high or clk_en low");
                if (current[1:0] !== previous[1:0] && !(current[HOLD] && !current[READY]))
                    error($sformatf("gs moved %b -> %b outside a hold interval", previous[1:0], current[1:0]));
                if (current[READY] && current[1:0] !== pins_at[2])
                    error($sformatf("ready high with gs %b, pins two edges back %b", current[1:0], pins_at[2]));
            end
        end
    end

    always @(outs) begin
        if (armed && !pd && $time != edge_time)
            error($sformatf("outputs changed to %b between p1 edges", outs));
    end

    always @(negedge p2) begin
        if (armed && !pd && ready && gs !== pins) begin
            stale_phases = stale_phases + 1;
            stale_run    = stale_run + 1;
        end else begin
            stale_run = 0;
        end
        if (stale_run > stale_peak)
            stale_peak = stale_run;
        if (stale_run > STALE_MAX)
            error($sformatf("%0d amplify phases in a row with ready high and gs %b, pins %b", stale_run, gs, pins));
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic edges(input int count);
        repeat (count) @(posedge p1);
        #(SETTLE);
    endtask

    // Offsets from an edge stay clear of the edge, so the pins never race p1.
    function automatic int random_offset();
        return SETTLE + 1 + ($unsigned($random(seed)) % (PERIOD - SETTLE - 3));
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // trace[i] holds the outputs just after edge base + i.
    task automatic record_from(input int base, input int count);
        while (edge_index < base + count)
            edges(1);
        for (int index = 1; index <= count; index++)
            trace[index] = history[(base + index) % 64];
    endtask

    task automatic wait_ready(input int limit, input string where);
        int count;

        count = 0;
        while (!ready && count < limit) begin
            edges(1);
            count++;
        end
        if (!ready)
            error($sformatf("ready still low %0d p1 edges into %s", limit, where));
    endtask

    task automatic power_up(input logic [1:0] code);
        pd = 1'b1;
        {g1, g0} = code;
        edges(3);
        pd = 1'b0;
        wait_ready(12, "power-up");
        edges(2);
    endtask

    // Releases pd before the next edge and checks the wake edge by edge.
    task automatic check_wake(input logic [1:0] code, input string where);
        int base;
        int rise;

        pd   = 1'b0;
        base = edge_index;
        record_from(base, 10);
        rise = 0;
        for (int index = 10; index >= 1; index--)
            if (trace[index][READY])
                rise = index;

        for (int index = 1; index <= 2; index++)
            if (trace[index] !== 7'b0)
                error($sformatf("%s: outputs %b after edge +%0d, expected all low", where, trace[index], index));
        for (int index = 3; index <= 6; index++) begin
            expect_bit(index, EN, 1'b1, "en");
            expect_bit(index, BYP, 1'b1, "byp");
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, CLK_EN, 1'b0, "clk_en");
            expect_bit(index, READY, 1'b0, "ready");
            expect_gain(index, code);
        end
        expect_open(7, code);
        $display("%s: ready rose %0d p1 edges after pd release", where, rise);
        if (rise != 7 + OPEN_CYCLES)
            error($sformatf("%s: wake took %0d p1 edges, expected %0d", where, rise, 7 + OPEN_CYCLES));
    endtask

    // A change from the ready state that the first synchroniser stage takes
    // at edge +1: ready falls at +3, byp and hold last two cycles and ready
    // returns two cycles after hold drops.
    task automatic check_gain_step(input logic [1:0] old_code, input logic [1:0] new_code);
        for (int index = 1; index <= 2; index++) begin
            expect_bit(index, READY, 1'b1, "ready");
            expect_gain(index, old_code);
        end
        for (int index = 3; index <= 4; index++) begin
            expect_bit(index, READY, 1'b0, "ready");
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, CLK_EN, 1'b1, "clk_en");
            expect_gain(index, new_code);
        end
        expect_open(5, new_code);
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    // Outputs are unknown until the first pd, which arrives between edges.
    task automatic test_reset;
        {g1, g0} = 2'b11;
        #(P2_RISE - 50);
        pd = 1'b1;
        #1;
        if (outs !== 7'b0)
            error($sformatf("outputs %b 1 ns after pd, expected all low", outs));
        edges(5);
        pd = 1'b0;
        wait_ready(12, "first wake");
        if (gs !== 2'b11)
            error($sformatf("gs %b after wake, expected 11", gs));
        edges(20);
    endtask

    task automatic test_wake;
        time release_time;
        time ready_time;

        pd = 1'b1;
        {g1, g0} = 2'b01;
        edges(4);
        check_wake(2'b01, "release after edge");

        pd = 1'b1;
        edges(3);
        #(PERIOD - SETTLE - 2);
        pd = 1'b0;
        release_time = $time;
        wait_ready(12, "release before edge");
        ready_time = edge_time;
        $display("release 2 ns before edge: ready %0d ns after pd release", ready_time - release_time);
        if (ready_time - release_time != (6 + OPEN_CYCLES) * PERIOD + 2)
            error($sformatf("ready %0d ns after release, expected %0d", ready_time - release_time,
                            (6 + OPEN_CYCLES) * PERIOD + 2));
    endtask

    task automatic test_gain_mid_amplify;
        int base;
        int stale_before;

        power_up(2'b01);
        base         = edge_index;
        stale_before = stale_phases;
        #(P2_RISE + 40 - SETTLE);
        {g1, g0} = 2'b11;
        record_from(base, 8);
        check_gain_step(2'b01, 2'b11);
        if (stale_phases - stale_before != 3)
            error($sformatf("%0d stale amplify phases, expected 3", stale_phases - stale_before));
    endtask

    // The first bit changes at an offset from an edge and the second one cycle
    // later. Rounds 0 and 1 sit next to the edges, the rest are random.
    task automatic test_skew(input logic [1:0] old_code, input logic [1:0] new_code, input int first_bit);
        logic [1:0] middle;
        int         base;
        int         offset;

        middle = old_code;
        middle[first_bit] = new_code[first_bit];
        power_up(old_code);

        for (int round = 0; round < 6; round++) begin
            {g1, g0} = old_code;
            edges(8);
            wait_ready(12, "return to the old code");
            edges(2);

            base   = edge_index;
            offset = round == 0 ? SETTLE + 1 : round == 1 ? PERIOD - 3 : random_offset();
            #(offset - SETTLE);
            {g1, g0} = middle;
            #(PERIOD);
            {g1, g0} = new_code;
            record_from(base, 9);

            $display("round %0d: offset %0d ns, %b -> %b -> %b", round, offset, old_code, middle, new_code);
            for (int index = 1; index <= 2; index++) begin
                expect_bit(index, READY, 1'b1, "ready");
                expect_gain(index, old_code);
            end
            expect_bit(3, READY, 1'b0, "ready");
            expect_bit(3, HOLD, 1'b1, "hold");
            expect_gain(3, middle);
            for (int index = 4; index <= 5; index++) begin
                expect_bit(index, READY, 1'b0, "ready");
                expect_bit(index, HOLD, 1'b1, "hold");
                expect_gain(index, new_code);
            end
            expect_open(6, new_code);
        end
    endtask

    task automatic test_change_after_edge;
        int base;
        int stale_before;

        power_up(2'b10);
        stale_before = stale_phases;
        #(PERIOD - SETTLE + 1);
        {g1, g0} = 2'b01;
        base = edge_index;
        record_from(base, 8);
        check_gain_step(2'b10, 2'b01);
        $display("stale amplify phases: %0d", stale_phases - stale_before);
        if (stale_phases - stale_before != 3)
            error($sformatf("%0d stale amplify phases, expected 3", stale_phases - stale_before));
    endtask

    // A code that reaches the state on the last edge of a hold interval
    // reloads gs and keeps hold high for a full interval.
    task automatic test_rechange_in_hold;
        int base;

        // Gain interval
        power_up(2'b00);
        base = edge_index;
        {g1, g0} = 2'b10;
        edges(2);
        {g1, g0} = 2'b01;
        record_from(base, 9);
        expect_bit(2, READY, 1'b1, "ready");
        expect_gain(2, 2'b00);
        for (int index = 3; index <= 6; index++) begin
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, READY, 1'b0, "ready");
            expect_gain(index, index < 5 ? 2'b10 : 2'b01);
        end
        expect_open(7, 2'b01);

        // Wake interval
        pd = 1'b1;
        {g1, g0} = 2'b11;
        edges(3);
        pd   = 1'b0;
        base = edge_index;
        edges(3);
        {g1, g0} = 2'b10;
        record_from(base, 12);
        for (int index = 3; index <= 9; index++) begin
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, CLK_EN, 1'b0, "clk_en");
            expect_gain(index, index < 6 ? 2'b11 : 2'b10);
        end
        expect_open(10, 2'b10);
    endtask

    // A code that reaches the state in the cycle after hold drops sends it
    // back to a gain interval instead of raising ready.
    task automatic test_rechange_in_open;
        int base;

        power_up(2'b00);
        base = edge_index;
        {g1, g0} = 2'b11;
        edges(3);
        {g1, g0} = 2'b10;
        record_from(base, 10);
        expect_bit(5, HOLD, 1'b0, "hold");
        expect_bit(5, READY, 1'b0, "ready");
        expect_gain(5, 2'b11);
        for (int index = 6; index <= 7; index++) begin
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, READY, 1'b0, "ready");
            expect_gain(index, 2'b10);
        end
        expect_open(8, 2'b10);
    endtask

    // A code written after the first edge that follows the release reaches
    // the second synchroniser stage one edge after the wake starts, so gs
    // loads the old code first and the wake count restarts.
    task automatic test_change_at_release;
        int base;

        pd = 1'b1;
        {g1, g0} = 2'b00;
        edges(3);
        pd   = 1'b0;
        base = edge_index;
        edges(1);
        {g1, g0} = 2'b11;
        record_from(base, 11);
        expect_bit(3, HOLD, 1'b1, "hold");
        expect_gain(3, 2'b00);
        for (int index = 4; index <= 7; index++) begin
            expect_bit(index, HOLD, 1'b1, "hold");
            expect_bit(index, CLK_EN, 1'b0, "clk_en");
            expect_gain(index, 2'b11);
        end
        expect_open(8, 2'b11);
    endtask

    task automatic check_cleared(input string where);
        #1;
        if (outs !== 7'b0)
            error($sformatf("%s: outputs %b 1 ns after pd, expected all low", where, outs));
    endtask

    task automatic test_pd_mid_run;
        power_up(2'b10);

        // Ready state
        #(57 - SETTLE);
        pd = 1'b1;
        check_cleared("ready state");
        {g1, g0} = 2'b11;
        edges(3);
        check_wake(2'b11, "wake after ready state");

        // Gain interval
        edges(2);
        {g1, g0} = 2'b01;
        wait (hold);
        #(P2_RISE + 20);
        pd = 1'b1;
        check_cleared("gain interval");
        edges(2);
        check_wake(2'b01, "wake after gain interval");

        // Wake interval
        pd = 1'b1;
        edges(2);
        pd = 1'b0;
        edges(4);
        if (!hold || clk_en)
            error("not in the wake interval before pd");
        #(P2_RISE);
        pd = 1'b1;
        check_cleared("wake interval");
        edges(2);
        check_wake(2'b01, "wake after wake interval");

        // Short pulse between two edges
        edges(2);
        #(P2_RISE - SETTLE);
        pd = 1'b1;
        check_cleared("short pulse");
        #9;
        check_wake(2'b01, "wake after short pulse");
    endtask

    // Random codes, offsets and one-cycle skews, each code held across at
    // least one p1 edge.
    task automatic test_random_pins;
        logic [1:0] code;
        int         offset;
        int         skewed;

        power_up(2'b00);
        skewed = 0;
        for (int round = 0; round < 400; round++) begin
            edges(1 + random_below(5));
            offset = random_offset();
            #(offset - SETTLE);
            code = 2'(random_below(4));
            if (code[1] != g1 && code[0] != g0 && random_below(3) == 0) begin
                {g1, g0} = random_below(2) ? {code[1], g0} : {g1, code[0]};
                #(PERIOD);
                skewed++;
            end
            {g1, g0} = code;
        end
        edges(1);
        wait_ready(12, "the last code");
        if (gs !== pins)
            error($sformatf("gs %b with pins %b held", gs, pins));
        $display("random pins: %0d skewed changes, %0d stale amplify phases, longest run %0d",
                 skewed, stale_phases, stale_peak);
        if (stale_peak != STALE_MAX)
            error($sformatf("longest stale run %0d, expected %0d", stale_peak, STALE_MAX));
    endtask

    // ------------------------------------------------------------------------
    // Test selection
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("test=%s", test_name))
            test_name = "";
        seed = 17;
        if      (test_name == "reset")             test_reset();
        else if (test_name == "wake")              test_wake();
        else if (test_name == "gain_mid_amplify")  test_gain_mid_amplify();
        else if (test_name == "skew_01_10_g1")     test_skew(2'b01, 2'b10, 1);
        else if (test_name == "skew_01_10_g0")     test_skew(2'b01, 2'b10, 0);
        else if (test_name == "skew_00_11_g1")     test_skew(2'b00, 2'b11, 1);
        else if (test_name == "skew_00_11_g0")     test_skew(2'b00, 2'b11, 0);
        else if (test_name == "skew_11_00_g1")     test_skew(2'b11, 2'b00, 1);
        else if (test_name == "skew_11_00_g0")     test_skew(2'b11, 2'b00, 0);
        else if (test_name == "change_after_edge") test_change_after_edge();
        else if (test_name == "rechange_in_hold")  test_rechange_in_hold();
        else if (test_name == "rechange_in_open")  test_rechange_in_open();
        else if (test_name == "change_at_release") test_change_at_release();
        else if (test_name == "pd_mid_run")        test_pd_mid_run();
        else if (test_name == "random_pins")       test_random_pins();
        else begin
            error($sformatf("unknown test '%s'", test_name));
            finish_test();
        end
        completed = 1'b1;
        finish_test();
    end

endmodule
