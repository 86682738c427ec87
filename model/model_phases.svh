// ============================================================================
// model_phases.svh  Phase clock times of the model testbenches
// ============================================================================

// Edges at their half-way points, ns, as in benches/clocks.py
localparam real PERIOD  = 200.0;
localparam real P1_RISE = 0.1;
localparam real P1_FALL = 97.9;
localparam real P2_RISE = 99.5;
localparam real P2_FALL = 198.1;
