`timescale 1ns / 1ps
// Keeps one of the four comparator decisions of each 20 us bit and strobes it out with a fixed latency.

module bit_recovery (
    input  logic clk,
    input  logic rst_n,
    input  logic qr,
    input  logic qf,
    output logic data,
    output logic valid,
    output logic locked,
    output logic hold_r,
    output logic hold_f
);

    // Each falling edge reads a pair of decisions: qf, taken at the falling edge a clock
    // before, then qr, taken at the rising edge between. A slot is {search phase, side}, side 0
    // for f and 1 for r, so slots count up by one every 5 us, modulo four. qf is read on the
    // edge that fires latch f again, which is safe because the latch's output moves no sooner
    // than 0.5 us after its edge.

    // valid rises on the falling edge that reads the kept decision, with data, and stays high
    // for one clock: 5 us after the decision's edge on side r, 10 us on side f.

    localparam logic [2:0] RUN_LONG = 3'd5;          // five or more unchanged decisions
    localparam logic [1:0] STAGE_LOCK = 2'd3;

    // Acquisition counts the changes in a row that fit the preamble: the first after at least
    // two unchanged decisions, each further one three to five decisions after the one before.
    // Three in a row lock. The search state is {last, run, stage, kept}.
    function automatic logic [7:0] read_decision(logic [7:0] state, logic decision,
                                                 logic [1:0] slot);
        logic       last;                // last decision read
        logic [2:0] run;                 // unchanged decisions since the last change
        logic [1:0] stage;               // changes in a row that fit the preamble
        logic [1:0] kept;                // slot of the decision to keep
        logic [1:0] later;               // first new decision of the later polarity

        {last, run, stage, kept} = state;
        if (decision == last) begin
            if (run != RUN_LONG)
                run = run + 3'd1;
        end else begin
            if (run < 3'd2)
                stage = 2'd0;
            else if (run == RUN_LONG)
                stage = 2'd1;
            else if (stage != STAGE_LOCK)
                stage = stage + 2'd1;

            // Three decisions after the change before, this one lies a slot earlier in the
            // bit, so that one is the later polarity
            later = (run == 3'd2) ? slot + 2'd1 : slot;
            kept = later + 2'd2;
            last = decision;
            run = 3'd0;
        end
        return {last, run, stage, kept};
    endfunction

    logic gated_clk;
    logic [1:0] reset_pipe;              // gated
    logic reset_n_sync;

    // Clocked after lock, with data and locked
    logic phase;                         // stalls where the strobes move by a clock
    logic hold_f_reg;                    // rising edges

    // Acquisition and delivery state, all gated
    logic primed;                        // low until the first decision after reset is read
    logic restart;                       // high from lock to the first pair after an unlock
    logic delivering;                    // from the first lock on
    logic unlocked;                      // delivered slot kept since an unlock
    logic offset;                        // search phase minus phase
    logic moving;                        // side r to the next slot, a clock to go
    logic deferred;                      // qr skipped, to be read on this edge
    logic deferred_early;
    logic skipped_f;                     // qf to be read on this edge was skipped
    logic skipped_f_early;
    logic [1:0] kept;                    // delivered slot, high bit against phase
    logic [7:0] search;

    logic search_qr;
    logic search_qf;
    logic search_data;
    logic search_parity;
    logic search_phase;
    logic [1:0] search_kept;
    logic [1:0] delivered;               // delivered slot in search phase
    logic coasting;
    logic strobe_clock;                  // clock after the delivered slot's edge
    logic kept_pair;
    logic skip_qr;
    logic skip_qf;
    logic read_late;
    logic early_guess;
    logic first_value;
    logic [1:0] first_slot;
    logic [7:0] search_start;
    logic [7:0] search_first;
    logic [7:0] search_second;
    logic [7:0] search_next;
    logic [1:0] kept_next;
    logic [1:0] step;
    logic ready;
    logic lock_now;
    logic move_side;
    logic move_pair;
    logic start_move;
    logic stall;
    logic [1:0] kept_held;
    logic kept_edge;
    logic mismatch;

    // CLOCK GATE

    // The reset synchroniser sits behind the acquisition gate as well. It only has to
    // release once, and reset clears locked asynchronously, which reopens the gate.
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

    // SEARCH INPUTS

    // Lock closes these gates, so that the decisions taken after lock do not toggle the
    // gated logic. phase is gated before offset is added; gated the other way round, synthesis
    // shared the sum with ungated logic and left it toggling into the search after lock.
    assign search_qr = qr && !locked;
    assign search_qf = qf && !locked;
    assign search_data = data && !locked;
    assign search_parity = phase && !locked;
    assign search_phase = search_parity ^ offset;
    assign search_kept = search[1:0];
    assign delivered = {kept[1] ^ offset, kept[0]};
    assign coasting = delivering && !locked;
    assign kept_pair = search_phase == delivered[1];

    // SKIPPED DECISIONS

    // While coasting the held side still skips the slot after the delivered one, since every
    // strobe needs its hold. A change first seen just after a skipped slot is put in that slot
    // when the delivered slot dates from an unlock, which leaves a crossing just before it, or
    // when the run before is four or more; otherwise the skipped decision counts as
    // unchanged, as it must for a slot the search chose, whose crossings come later. A skipped
    // qr is read on the next edge, after the next qf.
    assign skip_qr = coasting && kept_pair && !kept[0];
    assign skip_qf = coasting && (restart ? kept[0] : skipped_f);
    assign read_late = deferred || (restart && !kept[0]);
    assign early_guess = search_start[6:4] >= 3'd4 || restart ||
                         (read_late ? deferred_early : skipped_f_early);
    assign first_value = !(read_late || skip_qf) ? search_qf :
                         !early_guess            ? search_start[7] :
                         read_late               ? search_qf :
                                                   search_qr;
    assign first_slot = read_late ? {!search_phase, 1'b1} : {search_phase, 1'b0};

    // SEARCH

    // After an unlock the search starts from the kept decision, which data still holds: it
    // differed from the one before it, so it is the first new decision of a change that a
    // right lock never sees. It counts as two changes in a row, so that the next change that
    // fits locks again.
    assign search_start = restart ? {search_data, 3'd0, 2'd2, search_kept} :
                          primed  ? search :
                                    {search_qf, 3'd0, 2'd0, search_kept};
    assign search_first = primed ? read_decision(search_start, first_value, first_slot) :
                                   search_start;
    assign search_second = read_late ? read_decision(search_first, search_qf,
                                                     {search_phase, 1'b0}) :
                           skip_qr   ? search_first :
                                       read_decision(search_first, search_qr,
                                                     {search_phase, 1'b1});
    assign search_next = (read_late && !skip_qr) ?
                         read_decision(search_second, search_qr, {search_phase, 1'b1}) :
                         search_second;
    assign kept_next = search_next[1:0];

    // LOCK AND MOVE

    // Lock comes on the edge before the pair that holds the kept slot, once the slot has held
    // for a clock. While coasting, the delivered slot first moves to the new one, and the lock
    // follows on the next lock edge. The strobes move as follows.
    //   Side f to the next slot: on the delivered slot's edge, after its strobe.
    //   Side r to the slot before, on side f: on the edge after a strobe.
    //   Any slot of the other pair: on the delivered slot's edge, whose strobe is dropped;
    //   phase stalls, so the new slot strobes a clock later, reading that bit or the next.
    //   Side r to the next slot: that slot's hold would start while the old one is still
    //   high, so the edge after a strobe starts the move, the next hold_f is not raised, and
    //   the move ends a clock later as above, one bit on.
    assign ready = search_next[3:2] == STAGE_LOCK && kept_next == search_kept;
    assign step = kept_next - delivered;
    assign lock_now = !locked && ready && search_phase != kept_next[1] &&
                      (!delivering || step == 2'd0);
    assign move_side = coasting && ready && ((step == 2'd1 && !delivered[0] && kept_pair) ||
                                             (step == 2'd3 && delivered[0] && !kept_pair));
    assign move_pair = moving || (coasting && ready && kept_pair &&
                                  (step == 2'd2 || (step == 2'd3 && !delivered[0])));
    assign start_move = coasting && ready && step == 2'd1 && delivered[0] && !kept_pair;
    assign stall = (lock_now && !delivering) || move_pair;
    assign kept_held = !delivering ? {kept_next[1] ^ !offset, kept_next[0]} :
                       moving      ? {kept[1], 1'b0} :
                       (move_side || move_pair) ? {kept[1], kept_next[0]} :
                                                  kept;

    always_ff @(negedge gated_clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            primed <= 1'b0;
            restart <= 1'b0;
            delivering <= 1'b0;
            unlocked <= 1'b0;
            offset <= 1'b0;
            moving <= 1'b0;
            deferred <= 1'b0;
            deferred_early <= 1'b0;
            skipped_f <= 1'b0;
            skipped_f_early <= 1'b0;
            kept <= 2'd0;
            search <= 8'd0;
        end else begin
            primed <= 1'b1;
            restart <= lock_now;
            delivering <= delivering || lock_now;
            unlocked <= (restart || unlocked) && !(move_side || move_pair);
            offset <= offset ^ stall;
            moving <= start_move;
            deferred <= skip_qr;
            deferred_early <= restart || unlocked;
            skipped_f <= coasting && kept_pair && kept[0] && !moving;
            skipped_f_early <= restart || unlocked;
            kept <= kept_held;
            search <= search_next;
        end

    // KEPT DECISION

    // The side that is not kept decides once a bit, in the slot just before the kept one, and
    // holds that decision until the kept one is read. A change between the two never comes
    // with a right lock, so it clears locked. The kept decision has read the new bit, so it is
    // strobed all the same, and delivery goes on from that slot while the search runs again.
    assign strobe_clock = phase ^ kept[1];
    assign kept_edge = delivering && !strobe_clock;
    assign mismatch = locked && kept_edge && qr != qf;

    // phase is written before data, so that valid rises before data moves
    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            phase <= 1'b0;
            locked <= 1'b0;
            data <= 1'b0;
        end else begin
            phase <= phase ^ !stall;
            locked <= locked ? !mismatch : lock_now;
            if (kept_edge && !stall)
                data <= kept[0] ? qr : qf;
        end

    // No edge changes phase together with kept[1], and lock raises delivering with phase
    // stalled, so valid and hold_r cannot glitch
    assign valid = delivering && strobe_clock;

    // IDLE SIDE

    // Each hold is high for the clock from the kept decision's edge to the next edge of the
    // same kind, so the held side skips the decision after the kept one and takes the one
    // before the next. hold_r changes on falling edges and hold_f on rising edges, each while
    // its own side's clock is low, because the core gates that clock with it.
    assign hold_r = delivering && !kept[0] && !strobe_clock;

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync)
            hold_f_reg <= 1'b0;
        else
            hold_f_reg <= delivering && kept[0] && !strobe_clock && !moving;

    assign hold_f = hold_f_reg;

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
