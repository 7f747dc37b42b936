`timescale 1ns / 1ps
// Keeps one comparator decision per 20 us bit and strobes it out with a fixed latency.

module bit_recovery (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic data,
    output logic valid,
    output logic locked
);

    // Transitions that lock the phase during acquisition: on the lead edge, or on the kept
    // edge where it confirms the phase
    localparam int unsigned LOCK_COUNT = 2;

    // Successive transitions on the kept edge that move the phase after lock.
    // Three is what the preamble 1010 guarantees once the carrier is present, so a lock
    // taken on noise is corrected by the last preamble bit. Two would let the pair of
    // long-run edges in 1111 0000 move a good lock when the data edge sits close to the
    // envelope's crossing time.
    localparam int unsigned TRACK_COUNT = 3;

    // Fixed latency of 0 clocks: valid rises on the same falling edge that samples the
    // kept decision, half a period (5 us) after the rising edge at which the comparator
    // took it. The bit it carries is the one in progress one period before that decision,
    // at valid rise minus 15 us.

    // Six flops run after lock (after_kept, lead, data, lead_changed, track_count) and six
    // are gated
    logic gated_clk;
    logic [1:0] reset_pipe;              // gated
    logic reset_n_sync;

    logic after_kept;                    // high for the clock that follows a kept edge
    logic lead;                          // decision taken at the last lead edge
    logic [1:0] track_count;
    logic [1:0] acquire_count;           // gated, as is locked
    logic lead_changed;                  // the last lead edge saw a change
    logic lead_changed_before;           // gated: so did the lead edge before it

    logic at_kept_edge;
    logic kept_change;
    logic lead_change;
    logic late_confirm;
    logic move_phase;

    // CLOCK GATE

    // The reset synchroniser sits behind the acquisition gate as well. It only has to
    // release once, and rst_n clears locked asynchronously, which reopens the gate.
    bit_recovery_clock_gate acquisition_gate (
        .clk      (clk),
        .enable   (!locked),
        .gated_clk(gated_clk)
    );

    // RESET SYNCHRONISER

    always_ff @(negedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n_sync = reset_pipe[1];

    // EDGE CLASSIFICATION

    // q is sampled directly by several flops. It is safe because the comparator settles
    // within 2 us of the rising edge and is held for the whole low phase.
    assign at_kept_edge = !after_kept;
    assign kept_change = at_kept_edge && (q != lead);
    assign lead_change = !at_kept_edge && (q != data);

    // A large carrier step can show up at the lead edge when the amplitude rises and only
    // at the kept edge when it falls, so the two polarities of one record disagree about
    // where new bits first appear. A kept change three clocks after a lead change, with
    // none in between, is the falling edge of such a record: the lead edge already saw the
    // rising ones, and the kept edge is the one a bit later that sees both. Acquisition
    // keeps its phase for it. A kept change one clock after a lead change means that the
    // kept edge already sees the next bit, and the phase moves, locked or not. A lone wrong
    // decision on the lead edge looks the same and costs a move, so a lock survives any
    // single wrong kept decision but not a wrong lead decision followed by a right one.
    assign late_confirm = lead_changed_before && !lead_changed;

    assign move_phase = kept_change &&
                        (lead_changed ||
                         (locked ? track_count == 2'(TRACK_COUNT - 1) : !late_confirm));

    // DECISION PATH

    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            after_kept <= 1'b0;
            data <= 1'b0;
            lead <= 1'b0;
        end else begin
            // A move turns this kept edge into a lead edge. The bit of this kept edge gets
            // no strobe, which only the preamble absorbs: after lock that bit is lost.
            if (at_kept_edge && !move_phase)
                data <= q;
            else
                lead <= q;
            after_kept <= at_kept_edge && !move_phase;
        end

    assign valid = locked && after_kept;

    // PHASE TRACKING

    // A lead change clears the count once the kept edge after it agrees
    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            lead_changed <= 1'b0;
            track_count <= 2'd0;
        end else begin
            // A move turns this kept edge into a lead edge that changed
            if (move_phase)
                lead_changed <= 1'b1;
            else if (!at_kept_edge)
                lead_changed <= lead_change;

            if (!locked || move_phase)
                track_count <= 2'd0;
            else if (kept_change)
                track_count <= track_count + 2'd1;
            else if (at_kept_edge && lead_changed)
                track_count <= 2'd0;
        end

    // ACQUISITION

    always_ff @(negedge gated_clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            acquire_count <= 2'd0;
            lead_changed_before <= 1'b0;
            locked <= 1'b0;
        end else begin
            if (move_phase)
                acquire_count <= 2'd1;
            else if ((lead_change || kept_change) && acquire_count != 2'(LOCK_COUNT))
                acquire_count <= acquire_count + 2'd1;

            if (move_phase)
                lead_changed_before <= 1'b0;
            else if (!at_kept_edge)
                lead_changed_before <= lead_changed;

            // Lock on a kept edge so that locked and after_kept rise together
            if (at_kept_edge && !kept_change && acquire_count == 2'(LOCK_COUNT))
                locked <= 1'b1;
        end

endmodule

// Latch-based clock gate for flops on the falling edge of clk.
// The latch is open while clk is low, so gated_clk only pulses high, and its falling edge
// coincides with the falling edge of clk. Synthesis maps it to sky130_fd_sc_hd__dlclkp.
module bit_recovery_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk && enable_latched;

endmodule
