// ============================================================================
// amidra_seq.sv -- chopper sequencer of AMIDRA's chopped offset mode
// ============================================================================

// CHA, CHB and PHASE come straight from flip-flops with no logic after them,
// so a glitch can never close both phases.

module amidra_seq #(
    parameter int DEAD = 1              // CLK cycles with both phases open
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic CHOP,
    input  logic SAMPLE,
    output logic CHA,
    output logic CHB,
    output logic PHASE
);

    localparam int CW = (DEAD > 1) ? $clog2(DEAD) : 1;

    logic          sample_q;            // SAMPLE one CLK cycle late
    logic          swapping;            // both phases open, counting DEAD
    logic [CW-1:0] count;               // cycles of the open interval so far

    logic fall;
    assign fall = ~SAMPLE & sample_q;

    // Both phases open with no swap under way happens only after reset, so
    // no register of its own (and no tie cell for its constant) marks the
    // first close.
    logic released;
    assign released = ~CHA & ~CHB & ~swapping;

    // PHASE holds the closed phase through the open interval, so the phase
    // that closes at its end is always the other one: a swap starts only when
    // the target differs from the closed phase, and there are two phases.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sample_q <= 1'b0;
            swapping <= 1'b0;
            count    <= '0;
            CHA      <= 1'b0;
            CHB      <= 1'b0;
            PHASE    <= 1'b0;
        end else begin
            sample_q <= SAMPLE;
            if (released) begin
                CHA   <= 1'b1;
                PHASE <= 1'b0;
            end else if (swapping) begin
                if (count == CW'(DEAD - 1)) begin
                    swapping <= 1'b0;
                    count    <= '0;
                    CHA      <= PHASE;
                    CHB      <= ~PHASE;
                    PHASE    <= ~PHASE;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (fall && (CHOP || PHASE)) begin
                swapping <= 1'b1;
                CHA      <= 1'b0;
                CHB      <= 1'b0;
            end
        end
    end

    // DEAD below 1 would join the phases without a break
    if (DEAD < 1) begin : g_dead_check
        $error("amidra_seq: DEAD must be at least 1");
    end

endmodule
