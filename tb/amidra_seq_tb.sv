// ============================================================================
// amidra_seq_tb.sv -- self-checking Icarus testbench of the chopper sequencer
// ============================================================================

// Reset and the first close after its release may change the phase while
// SAMPLE is high, so the swap check exempts them. The last line printed is
// "amidra_seq_tb: failures = N".

`timescale 1ns / 10ps

module seq_check #(
    parameter int DEAD   = 1,
    parameter int SEED   = 1,
    parameter int CYCLES = 100000
) (
    output int   failures,
    output logic done
);

    localparam real PERIOD   = 20.0;    // 50 MHz
    localparam real DRIVE_AT = 2.0;     // inputs change this long after an edge
    localparam real CHECK_AT = 1.0;     // outputs are read this long after one
    localparam int  REPORTED = 20;      // failures printed in full

    logic CLK = 1'b0;
    logic RST_N = 1'b1;                 // outputs unknown until the first reset
    logic CHOP = 1'b0;
    logic SAMPLE = 1'b0;
    wire  CHA, CHB, PHASE;

    always #(PERIOD / 2) CLK = ~CLK;

    amidra_seq #(.DEAD(DEAD)) dut (
        .CLK(CLK), .RST_N(RST_N), .CHOP(CHOP), .SAMPLE(SAMPLE),
        .CHA(CHA), .CHB(CHB), .PHASE(PHASE)
    );

    integer seed = SEED;

    function automatic int pick(input int n);   // 0 .. n-1
        pick = $unsigned($random(seed)) % n;
    endfunction

    // Icarus 13 gives 1 for $isunknown of a concatenation, so the test is a
    // reduction, which is X when any bit is X or Z
    function automatic bit unknown(input logic [2:0] value);
        unknown = ((^value) === 1'bx);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("amidra_seq_tb DEAD=%0d: FAIL at %t: %s", DEAD, $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Reference model: a closed phase and a close scheduled by cycle number
    // ------------------------------------------------------------------------

    typedef enum int {OPEN, PHASE_A, PHASE_B} closed_t;

    closed_t ref_closed;
    bit      ref_phase;
    bit      ref_wait_first;            // released, phase A not closed yet
    longint  ref_close_at;              // cycle of the pending close, or -1
    closed_t ref_target;
    bit      ref_sample_seen;           // SAMPLE at the previous edge

    function automatic bit [2:0] ref_outputs();
        ref_outputs = {ref_closed == PHASE_A, ref_closed == PHASE_B, ref_phase};
    endfunction

    task automatic ref_reset();
        ref_closed      = OPEN;
        ref_phase       = 1'b0;
        ref_wait_first  = 1'b1;
        ref_close_at    = -1;
        ref_target      = OPEN;
        ref_sample_seen = 1'b0;
    endtask

    // one CLK edge with the inputs as they stood just before it
    task automatic ref_edge(input longint cycle, input bit sample, input bit chop);
        bit sample_fell;
        sample_fell     = ref_sample_seen && !sample;
        ref_sample_seen = sample;
        if (ref_wait_first) begin
            ref_wait_first = 1'b0;
            ref_closed     = PHASE_A;
            ref_phase      = 1'b0;
        end else if (ref_close_at >= 0) begin
            if (cycle == ref_close_at) begin
                ref_closed   = ref_target;
                ref_phase    = (ref_target == PHASE_B);
                ref_close_at = -1;
            end
        end else if (sample_fell) begin
            if (chop)
                ref_target = (ref_closed == PHASE_A) ? PHASE_B : PHASE_A;
            else
                ref_target = PHASE_A;
            if (ref_target != ref_closed) begin
                ref_closed   = OPEN;
                ref_close_at = cycle + DEAD;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Checks at any instant
    // ------------------------------------------------------------------------

    bit reset_seen = 1'b0;              // the first reset has been asserted

    always @(CHA or CHB or PHASE) begin
        if (reset_seen) begin
            if (unknown({CHA, CHB, PHASE}))
                fail($sformatf("output unknown: CHA=%b CHB=%b PHASE=%b", CHA, CHB, PHASE));
            else if (CHA && CHB)
                fail("CHA and CHB both high");
        end
    end

    // ------------------------------------------------------------------------
    // Coverage: each must happen at least once in the run
    // ------------------------------------------------------------------------

    int cov_swap_ab, cov_swap_ba, cov_return_a, cov_hold_a;
    int cov_min_spacing, cov_reset, cov_reset_high, cov_reset_open, cov_first_high;
    int cov_chop_change;

    // ------------------------------------------------------------------------
    // Stimulus and the checks at each edge
    // ------------------------------------------------------------------------

    logic [2:0] seen;                   // outputs at the last check
    logic [2:0] now_out;
    bit         sample_before, chop_before, rst_before;
    bit         changed, first_close;
    int         high_left, low_left, low_run;
    int         reset_in, reset_hold;
    real        reset_offset;

    initial begin
        failures = 0;
        done     = 1'b0;
        ref_reset();
        high_left  = 0;
        low_left   = DEAD + 2;
        low_run    = 0;
        reset_in   = 5;                 // the first reset, from unknown outputs
        reset_hold = 0;

        for (longint cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge CLK);
            sample_before = SAMPLE;
            chop_before   = CHOP;
            rst_before    = RST_N;
            first_close   = 1'b0;
            if (reset_seen && rst_before) begin
                first_close = ref_wait_first;
                if (first_close && sample_before)
                    cov_first_high++;
                ref_edge(cycle, sample_before, chop_before);
            end

            #(CHECK_AT);
            if (reset_seen) begin
                now_out = {CHA, CHB, PHASE};
                if (unknown({CHA, CHB, PHASE}))
                    fail($sformatf("output unknown after the edge: CHA=%b CHB=%b PHASE=%b",
                                   CHA, CHB, PHASE));
                if (now_out !== ref_outputs())
                    fail($sformatf("CHA CHB PHASE = %b, reference %b", now_out, ref_outputs()));
                changed = (now_out !== seen);
                if (changed && !first_close) begin
                    if (seen === 3'b100 && ref_closed == OPEN) cov_swap_ab += chop_before;
                    if (seen === 3'b011 && ref_closed == OPEN) begin
                        cov_swap_ba++;
                        if (!chop_before) cov_return_a++;
                    end
                end
                seen = now_out;
            end else begin
                changed = 1'b0;
            end

            // inputs for the next cycle, as the SAR's flip-flops would set them
            #(DRIVE_AT - CHECK_AT);
            if (reset_hold > 0) begin
                reset_hold--;
                if (reset_hold == 0)
                    RST_N = 1'b1;       // released just after an edge
            end
            if (high_left > 0) begin
                high_left--;
                if (high_left == 0) begin
                    SAMPLE   = 1'b0;
                    low_left = DEAD + 2 + ((pick(4) == 0) ? 0 : pick(12));
                    low_run  = 0;
                end
            end else begin
                low_run++;
                if (low_left > 0) low_left--;
                if (low_left == 0 && pick(3) == 0) begin
                    if (low_run == DEAD + 2) cov_min_spacing++;
                    SAMPLE    = 1'b1;
                    high_left = 1 + ((pick(3) == 0) ? 0 : pick(16));
                end
            end
            if (pick(40) == 0) begin
                CHOP = ~CHOP;
                cov_chop_change++;
            end
            if (!ref_wait_first && seen === 3'b100 && !CHOP && SAMPLE && high_left == 1)
                cov_hold_a++;           // a fall ahead in phase A with CHOP low

            // a change at the edge with SAMPLE high on either side of it
            if (changed && !first_close && (sample_before || SAMPLE))
                fail($sformatf("swap with SAMPLE high: %b before the edge, %b after",
                               sample_before, SAMPLE));

            // reset at a random point inside the cycle, never on an edge
            if (reset_hold == 0) begin
                if (reset_in > 0) reset_in--;
                if (reset_in == 0) begin
                    reset_offset = 1.0 + 0.1 * pick(166);       // 3 to 19.5 ns after the edge
                    #(reset_offset);
                    if (SAMPLE) cov_reset_high++;
                    if (ref_closed == OPEN && !ref_wait_first) cov_reset_open++;
                    RST_N = 1'b0;
                    cov_reset++;
                    ref_reset();
                    #0.05;
                    now_out = {CHA, CHB, PHASE};
                    if (now_out !== 3'b000)
                        fail($sformatf("reset: CHA CHB PHASE = %b, expected 000", now_out));
                    reset_seen = 1'b1;
                    seen       = now_out;
                    reset_hold = 1 + pick(4);
                    reset_in   = 20 + pick(600);
                end
            end
        end

        if (cov_swap_ab     == 0) fail("coverage: no swap from A to B");
        if (cov_swap_ba     == 0) fail("coverage: no swap from B to A");
        if (cov_return_a    == 0) fail("coverage: no return to A with CHOP low");
        if (cov_hold_a      == 0) fail("coverage: no fall of SAMPLE in A with CHOP low");
        if (cov_min_spacing == 0) fail("coverage: no spacing of exactly DEAD + 2 cycles");
        if (cov_reset       <  2) fail("coverage: fewer than two resets");
        if (cov_reset_high  == 0) fail("coverage: no reset with SAMPLE high");
        if (cov_reset_open  == 0) fail("coverage: no reset with both phases open");
        if (cov_first_high  == 0) fail("coverage: no first close with SAMPLE high");
        if (cov_chop_change == 0) fail("coverage: CHOP never changed");
        $display("amidra_seq_tb DEAD=%0d: %0d cycles, %0d resets (%0d with SAMPLE high, %0d with both phases open), %0d first closes with SAMPLE high",
                 DEAD, CYCLES, cov_reset, cov_reset_high, cov_reset_open, cov_first_high);
        $display("amidra_seq_tb DEAD=%0d: swaps %0d A to B and %0d B to A (%0d with CHOP low), %0d falls ahead in A with CHOP low, %0d spacings of DEAD + 2, %0d CHOP changes, %0d failures",
                 DEAD, cov_swap_ab, cov_swap_ba, cov_return_a, cov_hold_a, cov_min_spacing, cov_chop_change, failures);
        done = 1'b1;
    end

endmodule

module amidra_seq_tb;

    int   failures_1, failures_3;
    logic done_1, done_3;

    seq_check #(.DEAD(1), .SEED(20250101)) check_dead_1 (.failures(failures_1), .done(done_1));
    seq_check #(.DEAD(3), .SEED(20250303)) check_dead_3 (.failures(failures_3), .done(done_3));

    initial begin
        $timeformat(-9, 2, " ns", 0);
        wait (done_1 === 1'b1 && done_3 === 1'b1);
        $display("amidra_seq_tb: failures = %0d", failures_1 + failures_3);
        $finish;
    end

endmodule
