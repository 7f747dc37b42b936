`timescale 1ns / 1ps

module bit_recovery_tb;

    // TIMING
    localparam real CLOCK_PERIOD = 10000.0;
    localparam real BIT_PERIOD = 20000.0;
    localparam real LATENCY_R = 5000.0;         // kept decision's edge to valid, side r
    localparam real LATENCY_F = 10000.0;        // the same, side f
    localparam real HOLD_READ = 1000.0;         // holds are read this long before a strobe
    localparam real KEPT_FROM = 5000.0;         // a kept decision reads the bit begun 5 to 25 us before it
    localparam int LEAD_IN_CLOCKS = 20;
    localparam int PREAMBLE_BITS = 4;
    localparam int TAIL_BITS = 2;
    localparam int GAP_BITS = 2;
    localparam int MAX_SEGMENTS = 256;
    localparam int MAX_CROSSINGS = 256;

    // PLACEMENT
    // A right lock keeps a decision 10 to 15 us after the later polarity's crossing; a crossing
    // that the bits before it delay or advance by a few tenths moves that by as much.
    localparam real SETTLE_MIN = 9500.0;        // last crossing to the kept decision
    localparam real CLEAR_MIN = 4500.0;         // kept decision to the later polarity's next crossing

    // STIMULUS SET
    localparam int PHASE_STEPS = 400;           // one bit in 0.05 us steps
    localparam real PHASE_STEP = 50.0;
    localparam int ENVELOPES = 5;
    localparam int LEAD_INS = 5;
    localparam real OFFSET = 0.01;              // comparator offset, as a share of the half swing

    // Lead-ins before the first packet
    localparam int LEAD_IDLE = 0;               // the level of a 0, decisions 0
    localparam int LEAD_NOISE = 1;              // random decisions, then the level of a 0
    localparam int LEAD_MEAN_LOW = 2;           // the mean level, offset up: decisions 0
    localparam int LEAD_MEAN_HIGH = 3;          // the mean level, offset down: decisions 1
    localparam int LEAD_MEAN_NOISE = 4;         // the mean level, random decisions up to the first bit

    logic clk = 1'b0;
    logic rst_n;                                // x until the first case drives it low
    logic qr = 1'b0;
    logic qf = 1'b0;
    wire data;
    wire valid;
    wire locked;
    wire hold_r;
    wire hold_f;

    bit_recovery dut (
        .clk   (clk),
        .rst_n (rst_n),
        .qr    (qr),
        .qf    (qf),
        .data  (data),
        .valid (valid),
        .locked(locked),
        .hold_r(hold_r),
        .hold_f(hold_f)
    );

    initial forever begin
        #(CLOCK_PERIOD / 2.0) clk = 1'b1;
        #(CLOCK_PERIOD / 2.0) clk = 1'b0;
    end

    // ENVELOPE

    // The envelope relaxes towards +1 (data 1) or -1 (data 0) with tau_rise or tau_fall, and
    // the core compares it with threshold.
    real tau_rise = 1600.0;
    real tau_fall = 1600.0;
    real threshold = 0.0;
    real envelope = -1.0;
    real envelope_time = 0.0;
    real envelope_target = -1.0;

    real crossings [MAX_CROSSINGS];
    bit crossing_rises [MAX_CROSSINGS];
    int crossing_count = 0;

    function automatic void advance_envelope();
        real tau;

        tau = envelope_target > envelope ? tau_rise : tau_fall;
        envelope = envelope_target +
                   (envelope - envelope_target) * $exp(-($realtime - envelope_time) / tau);
        envelope_time = $realtime;
    endfunction

    // A crossing that a later data edge pre-empts is dropped again
    task automatic set_level(input bit value);
        real target;
        real tau;

        advance_envelope();
        if (crossing_count > 0 && crossings[crossing_count - 1] > $realtime)
            crossing_count--;
        target = value ? 1.0 : -1.0;
        if ((envelope - threshold) * (target - threshold) < 0.0 &&
                crossing_count < MAX_CROSSINGS) begin
            tau = value ? tau_rise : tau_fall;
            crossings[crossing_count] =
                $realtime + tau * $ln((envelope - target) / (threshold - target));
            crossing_rises[crossing_count] = value;
            crossing_count++;
        end
        envelope_target = target;
    endtask

    // ANALOG CORE MODEL

    // Side r decides at rising edges and side f at falling edges, each after decision_delay.
    // A held side keeps its last decision. Until noise_until the decisions are random.
    real decision_delay = 2000.0;
    real noise_until = 0.0;
    int noise_seed = 1;

    function automatic bit decide();
        if ($realtime < noise_until)
            return 1'($random(noise_seed));
        advance_envelope();
        return envelope > threshold;
    endfunction

    always @(posedge clk)
        if (hold_r !== 1'b1)
            qr <= #(decision_delay) decide();

    always @(negedge clk)
        if (hold_f !== 1'b1)
            qf <= #(decision_delay) decide();

    // RECORD

    // Every bit of a record, and the idle gap between packets, is a segment
    real segment_start [MAX_SEGMENTS];
    bit segment_value [MAX_SEGMENTS];
    bit segment_counted [MAX_SEGMENTS];
    int segment_packet [MAX_SEGMENTS];
    int deliveries [MAX_SEGMENTS];
    real kept_time [MAX_SEGMENTS];
    int segment_count = 0;
    int packet = 0;

    task automatic send(input bit value, input real duration, input bit counted);
        segment_start[segment_count] = $realtime;
        segment_value[segment_count] = value;
        segment_counted[segment_count] = counted;
        segment_packet[segment_count] = packet;
        deliveries[segment_count] = 0;
        segment_count++;
        set_level(value);
        #(duration);
    endtask

    // PATTERNS

    bit pattern [2][64];
    int pattern_bits [2];

    initial begin
        logic [15:0] fixed;
        logic [6:0] lfsr;

        fixed = 16'b1111_0000_1010_0110;
        pattern_bits[0] = 16;
        for (int i = 0; i < 16; i++)
            pattern[0][i] = fixed[15 - i];

        // PRBS7, runs of up to six equal bits within its first 64
        lfsr = 7'h7f;
        pattern_bits[1] = 64;
        for (int i = 0; i < 64; i++) begin
            pattern[1][i] = lfsr[6] ^ lfsr[5];
            lfsr = {lfsr[5:0], pattern[1][i]};
        end
    end

    task automatic send_packet(input int pattern_id);
        packet++;
        for (int i = 0; i < PREAMBLE_BITS; i++)
            send(i % 2 == 0, BIT_PERIOD, 1'b0);
        for (int i = 0; i < pattern_bits[pattern_id]; i++)
            send(pattern[pattern_id][i], BIT_PERIOD, 1'b1);
        for (int i = 0; i < TAIL_BITS; i++)
            send(i % 2 == 0, BIT_PERIOD, 1'b0);
    endtask

    // CHECKER

    bit checking = 1'b0;
    bit held_r_before;                          // holds HOLD_READ before the last falling edge
    bit held_f_before;
    real valid_rise = 0.0;
    int case_failures = 0;                      // strobe, hold and reset faults
    int wrong_bits = 0;
    int missing_bits [1:2];
    int misplaced_bits [1:2];
    int failures = 0;
    int misplaced_early [1:2];                  // settled less than SETTLE_MIN
    int misplaced_late [1:2];                   // cleared less than CLEAR_MIN
    int misplaced_runs [LEAD_INS][1:2];
    real clearance [ENVELOPES][2];              // kept decision to the next crossing, worst case
    real settling [ENVELOPES][2];               // last crossing to the kept decision, worst case

    // valid rises on a falling edge, where the hold of a kept side f may fall as well
    always @(posedge clk) begin
        #(CLOCK_PERIOD / 2.0 - HOLD_READ);
        held_r_before = hold_r === 1'b1;
        held_f_before = hold_f === 1'b1;
    end

    // A strobe belongs to the last segment that began at least KEPT_FROM before its decision.
    // data is read halfway through the strobe, as the pattern bench reads it.
    always @(posedge valid) begin
        real kept;
        int index;

        valid_rise = $realtime;
        if (checking) begin
            if (held_f_before && !held_r_before)
                kept = valid_rise - LATENCY_R;
            else if (held_r_before && !held_f_before)
                kept = valid_rise - LATENCY_F;
            else begin
                kept = valid_rise - LATENCY_R;
                case_failures++;
            end

            index = segment_count - 1;
            while (index >= 0 && segment_start[index] + KEPT_FROM > kept)
                index--;
            if (index >= 0 && kept < segment_start[index] + KEPT_FROM + BIT_PERIOD &&
                    segment_counted[index]) begin
                deliveries[index]++;
                kept_time[index] = kept;
                #(CLOCK_PERIOD / 2.0);
                if (data !== segment_value[index])
                    wrong_bits++;
            end
        end
    end

    always @(negedge valid)
        if (checking && ($realtime - valid_rise) != CLOCK_PERIOD)
            case_failures++;

    // data may change on the edge that raises valid, never later in the strobe
    always @(data)
        if (checking && valid === 1'b1 && $realtime > valid_rise)
            case_failures++;

    // Each hold changes while its own side's clock is low, or with reset
    always @(hold_r)
        if (checking && rst_n === 1'b1 && clk !== 1'b0)
            case_failures++;

    always @(hold_f)
        if (checking && rst_n === 1'b1 && clk !== 1'b1)
            case_failures++;

    // While locked, the held side decides once a bit, in the slot just before the kept one:
    // after the first, each hold rises and falls a clock after its last change
    real lock_time = 0.0;
    real hold_r_change = 0.0;
    real hold_f_change = 0.0;

    always @(posedge locked)
        lock_time = $realtime;

    always @(hold_r) begin
        if (checking && rst_n === 1'b1 && locked === 1'b1 &&
                (hold_r === 1'b0 || $realtime - lock_time > CLOCK_PERIOD / 2.0) &&
                $realtime - hold_r_change != CLOCK_PERIOD)
            case_failures++;
        hold_r_change = $realtime;
    end

    always @(hold_f) begin
        if (checking && rst_n === 1'b1 && locked === 1'b1 &&
                (hold_f === 1'b0 || $realtime - lock_time > CLOCK_PERIOD / 2.0) &&
                $realtime - hold_f_change != CLOCK_PERIOD)
            case_failures++;
        hold_f_change = $realtime;
    end

    always @(hold_r or hold_f)
        if (checking && hold_r === 1'b1 && hold_f === 1'b1)
            case_failures++;

    // ONE CASE

    // The later polarity is the one whose crossing lags its data edge more. Crossings and
    // kept decisions both come in time order.
    task automatic place_bits(input int envelope_id, input bit noise);
        real rise_lag;
        real fall_lag;
        int passed;
        int next;
        int history;

        rise_lag = tau_rise * $ln(2.0 / (1.0 - threshold));
        fall_lag = tau_fall * $ln(2.0 / (1.0 + threshold));
        passed = 0;
        for (int i = 0; i < segment_count; i++)
            if (segment_counted[i] && deliveries[i] == 1) begin
                history = (noise || segment_packet[i] == 2) ? 1 : 0;
                while (passed < crossing_count && crossings[passed] <= kept_time[i])
                    passed++;
                next = passed;
                while (next < crossing_count &&
                       !(crossing_rises[next] ? rise_lag >= fall_lag - 1.0 :
                                                fall_lag >= rise_lag - 1.0))
                    next++;

                if (passed > 0 && kept_time[i] - crossings[passed - 1] <
                        settling[envelope_id][history])
                    settling[envelope_id][history] = kept_time[i] - crossings[passed - 1];
                if (next < crossing_count && crossings[next] - kept_time[i] <
                        clearance[envelope_id][history])
                    clearance[envelope_id][history] = crossings[next] - kept_time[i];
                if (passed > 0 && kept_time[i] - crossings[passed - 1] < SETTLE_MIN) begin
                    misplaced_bits[segment_packet[i]]++;
                    misplaced_early[segment_packet[i]]++;
                end else if (next < crossing_count &&
                             crossings[next] - kept_time[i] < CLEAR_MIN) begin
                    misplaced_bits[segment_packet[i]]++;
                    misplaced_late[segment_packet[i]]++;
                end
            end
    endtask

    task automatic run_case(input real phase, input int envelope_id, input int lead_in,
                            input int first_pattern, input int second_pattern,
                            input real second_shift, input real delay, input int seed);
        int total;

        case (envelope_id)
            0: begin tau_rise = 800.0;  tau_fall = 800.0;  end
            1: begin tau_rise = 3200.0; tau_fall = 3200.0; end
            2: begin tau_rise = 6400.0; tau_fall = 6400.0; end
            // The fall crosses about a slot (4.9 us) after the rise, and the reverse
            3: begin tau_rise = 500.0;  tau_fall = 7500.0; end
            default: begin tau_rise = 7500.0; tau_fall = 500.0; end
        endcase
        case (lead_in)
            LEAD_MEAN_LOW: threshold = OFFSET;
            LEAD_MEAN_HIGH: threshold = -OFFSET;
            default: threshold = 0.0;
        endcase
        decision_delay = delay;
        noise_seed = seed;
        segment_count = 0;
        crossing_count = 0;
        packet = 0;
        case_failures = 0;
        wrong_bits = 0;
        missing_bits[1] = 0;
        missing_bits[2] = 0;
        misplaced_bits[1] = 0;
        misplaced_bits[2] = 0;

        // Asynchronous release in the middle of the low phase, with the carrier idle
        rst_n = 1'b0;
        envelope = (lead_in == LEAD_IDLE || lead_in == LEAD_NOISE) ? -1.0 : 0.0;
        envelope_target = envelope;
        envelope_time = $realtime;
        noise_until = 0.0;
        @(posedge clk);
        #(CLOCK_PERIOD * 0.37) rst_n = 1'b1;
        checking = 1'b1;
        if (lead_in == LEAD_NOISE)
            noise_until = $realtime + LEAD_IN_CLOCKS * CLOCK_PERIOD;
        else if (lead_in == LEAD_MEAN_NOISE)
            noise_until = 1.0e18;
        repeat (LEAD_IN_CLOCKS) @(posedge clk);

        // Data edges lie `phase` before a rising edge. From the mean level the noise lasts
        // up to the first data edge.
        if (lead_in == LEAD_MEAN_NOISE)
            noise_until = $realtime + 2.0 * CLOCK_PERIOD - phase;
        #(2.0 * CLOCK_PERIOD - phase);
        send_packet(first_pattern);

        // Second packet at another phase, without a reset
        send(1'b0, GAP_BITS * BIT_PERIOD + second_shift, 1'b0);
        send_packet(second_pattern);
        send(1'b0, BIT_PERIOD, 1'b0);
        checking = 1'b0;

        // A duplicate counts as missing
        for (int i = 0; i < segment_count; i++)
            if (segment_counted[i] && deliveries[i] != 1)
                missing_bits[segment_packet[i]]++;
        place_bits(envelope_id, lead_in == LEAD_NOISE || lead_in == LEAD_MEAN_NOISE);
        for (int p = 1; p <= 2; p++)
            if (misplaced_bits[p] != 0)
                misplaced_runs[lead_in][p]++;

        // Reset must clear every output without a clock edge
        @(posedge clk);
        #(CLOCK_PERIOD * 0.21) rst_n = 1'b0;
        #100;
        if ({data, valid, locked, hold_r, hold_f} !== 5'b00000)
            case_failures++;

        total = case_failures + wrong_bits + missing_bits[1] + missing_bits[2];
        if (total != 0)
            $display({"fail: phase %0.2f us, envelope %0d, lead-in %0d, patterns %0d/%0d, ",
                      "shift %0.2f us, delay %0.1f us, seed %0d: missing %0d/%0d, wrong %0d, ",
                      "other %0d, misplaced %0d/%0d"},
                     phase / 1000.0, envelope_id, lead_in, first_pattern, second_pattern,
                     second_shift / 1000.0, delay / 1000.0, seed, missing_bits[1],
                     missing_bits[2], wrong_bits, case_failures, misplaced_bits[1],
                     misplaced_bits[2]);
        failures += total;
    endtask

    // SWEEP

    // The second packet's shift runs through every phase step in another order for each
    // lead-in
    initial begin
        int runs;
        real shift;

        runs = 0;
        for (int e = 0; e < ENVELOPES; e++)
            for (int h = 0; h < 2; h++) begin
                clearance[e][h] = 1.0e9;
                settling[e][h] = 1.0e9;
            end
        for (int p = 1; p <= 2; p++) begin
            misplaced_early[p] = 0;
            misplaced_late[p] = 0;
            for (int l = 0; l < LEAD_INS; l++)
                misplaced_runs[l][p] = 0;
        end
        #1;
        for (int p = 0; p < PHASE_STEPS; p++)
            for (int e = 0; e < ENVELOPES; e++) begin
                shift = ((p * 37 + e * 101) % PHASE_STEPS) * PHASE_STEP;
                run_case(p * PHASE_STEP, e, LEAD_IDLE, 0, 1, shift, 2000.0, 0);
                run_case(p * PHASE_STEP, e, LEAD_NOISE, 1, 0, BIT_PERIOD - PHASE_STEP - shift,
                         p % 2 == 0 ? 500.0 : 2000.0, 1000 + 5 * p + e);

                shift = ((p * 129 + e * 101 + 106) % PHASE_STEPS) * PHASE_STEP;
                run_case(p * PHASE_STEP, e, LEAD_MEAN_LOW, p % 2, 1 - p % 2, shift,
                         p % 2 == 0 ? 2000.0 : 500.0, 0);
                shift = ((p * 175 + e * 101 + 159) % PHASE_STEPS) * PHASE_STEP;
                run_case(p * PHASE_STEP, e, LEAD_MEAN_HIGH, 1 - p % 2, p % 2, shift,
                         p % 2 == 0 ? 500.0 : 2000.0, 0);
                shift = ((p * 221 + e * 101 + 212) % PHASE_STEPS) * PHASE_STEP;
                run_case(p * PHASE_STEP, e, LEAD_MEAN_NOISE, p % 2, 1 - p % 2, shift,
                         p % 2 == 0 ? 2000.0 : 500.0, 1004 + 50 * p + 10 * e);
                runs += LEAD_INS;
            end

        for (int e = 0; e < ENVELOPES; e++)
            $display({"envelope %0d: kept decisions after a fresh lock %0.2f us after a crossing ",
                      "and %0.2f us before the next at least, after noise or a packet %0.2f and ",
                      "%0.2f us"},
                     e, settling[e][0] / 1000.0, clearance[e][0] / 1000.0,
                     settling[e][1] / 1000.0, clearance[e][1] / 1000.0);
        for (int l = 0; l < LEAD_INS; l++)
            $display("lead-in %0d: runs with misplaced bits %0d in the first packet, %0d in the second",
                     l, misplaced_runs[l][1], misplaced_runs[l][2]);
        $display({"misplaced bits: first packet %0d early and %0d late, second packet %0d early ",
                  "and %0d late"},
                 misplaced_early[1], misplaced_late[1], misplaced_early[2], misplaced_late[2]);
        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
