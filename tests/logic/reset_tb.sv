// ============================================================================
// reset_tb.sv  Sequencer outputs known after power-down
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Clocks and limits
    // ------------------------------------------------------------------------

    localparam int PERIOD      = 200;
    localparam int P1_HIGH     = 95;
    localparam int SETTLE      = 1;
    localparam int CLOCK_START = 100;
    localparam int PD_RISE     = 40;
    localparam int CYCLE_LIMIT = 200;
    localparam int PD_EDGES    = 4;
    localparam int RUN_EDGES   = 12;
    localparam int OUTPUTS     = 7;

    logic p1 = 1'b0;
    logic pd = 1'b0;
    logic g1 = 1'bx;
    logic g0 = 1'bx;

    wire en, byp, hold, clk_en, ready, gs1, gs0;

    wire [OUTPUTS-1:0] outs = {en, byp, hold, clk_en, ready, gs1, gs0};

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

    string            names [OUTPUTS] = '{"gs0", "gs1", "ready", "clk_en", "hold", "byp", "en"};
    logic [OUTPUTS-1:0] unknown  = '0;
    int               instants = 0;

    // ------------------------------------------------------------------------
    // Phase clock
    // ------------------------------------------------------------------------

    initial begin
        #(CLOCK_START);
        repeat (CYCLE_LIMIT) begin
            p1 = 1'b1;
            #(P1_HIGH) p1 = 1'b0;
            #(PERIOD - P1_HIGH);
        end
        $display("ERROR watchdog: no end after %0d p1 cycles", CYCLE_LIMIT);
        $fatal(1, "watchdog");
    end

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    // Each output counts once, however many instants read it unknown.
    task automatic sample(input string where);
        instants = instants + 1;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outs[index])) begin
                $display("UNKNOWN %0d ns %s: %s = %b", $time, where, names[index], outs[index]);
                unknown[index] = 1'b1;
            end
    endtask

    task automatic edges(input int count, input string where);
        repeat (count) begin
            @(posedge p1);
            #(SETTLE);
            sample(where);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Pd rises before the first p1 edge, so no register has taken a value
    // from the next-state logic, whose default arm would hide a missing
    // reset. The pins stay unknown while pd is high.
    initial begin
        #(PD_RISE);
        pd = 1'b1;
        #(SETTLE);
        sample("first pd");
        edges(PD_EDGES, "first pd, pins unknown");

        // Release and wake
        {g1, g0} = 2'b10;
        edges(1, "first pd, pins 10");
        #(PERIOD / 2);
        pd = 1'b0;
        #(SETTLE);
        sample("release");
        edges(RUN_EDGES, "after release");

        // Second pd in mid-cycle
        #(PERIOD / 2);
        pd       = 1'b1;
        {g1, g0} = 2'bxx;
        #(SETTLE);
        sample("second pd");
        edges(PD_EDGES, "second pd, pins unknown");

        $display("sampled %0d instants", instants);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
