`timescale 1ns / 1ps

module bit_recovery_tb;

    // TIMING
    localparam real CLOCK_PERIOD = 10000.0;
    localparam real BIT_PERIOD = 20000.0;
    localparam real DECISION_DELAY = 2000.0;    // slowest comparator decision allowed
    localparam real KEPT_TO_VALID = 5000.0;     // 0 clocks after the sampling edge
    localparam int LEAD_IN_CLOCKS = 40;
    localparam int PREAMBLE_BITS = 4;
    localparam int TAIL_BITS = 3;
    localparam int MAX_BITS = 128;

    // STIMULUS SET
    localparam int PHASE_STEPS = 21;            // 0 to 10 us in 0.5 us steps
    localparam int TAU_COUNT = 4;               // 1.6, 3.2, 4.8 and 6.4 us
    localparam real TAU_STEP = 1600.0;
    localparam real TAU_FAST = 400.0;           // a large carrier step, in one direction only

    logic clk = 1'b0;
    logic rst_n;                                // x until the first case drives it low
    logic q = 1'b0;
    wire data;
    wire valid;
    wire locked;

    bit_recovery dut (
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .data  (data),
        .valid (valid),
        .locked(locked)
    );

    initial forever begin
        #(CLOCK_PERIOD / 2.0) clk = 1'b1;
        #(CLOCK_PERIOD / 2.0) clk = 1'b0;
    end

    // ANALOG CORE MODEL

    // The envelope relaxes towards +1 (data 1) or -1 (data 0) with time constant tau_rise
    // or tau_fall, and the comparator decides its sign at each rising edge. Before the
    // first data edge the comparator either holds 0 or returns random decisions.
    real tau_rise = 1600.0;
    real tau_fall = 1600.0;
    real envelope = 0.0;
    real envelope_time = 0.0;
    real envelope_target = 0.0;
    bit data_active = 1'b0;
    bit noise_enable = 1'b0;
    int noise_seed = 1;

    task automatic advance_envelope();
        real tau;

        tau = envelope_target > envelope ? tau_rise : tau_fall;
        envelope = envelope_target +
                   (envelope - envelope_target) * $exp(-($realtime - envelope_time) / tau);
        envelope_time = $realtime;
    endtask

    task automatic set_bit(input bit value);
        advance_envelope();
        envelope_target = value ? 1.0 : -1.0;
    endtask

    logic decision;

    always @(posedge clk) begin
        if (data_active) begin
            advance_envelope();
            decision = envelope > 0.0;
        end else if (noise_enable) begin
            decision = $random(noise_seed);
        end else begin
            decision = 1'b0;
        end
        q <= #(DECISION_DELAY) decision;
    end

    // CHECKER

    bit expected [MAX_BITS];
    int deliveries [MAX_BITS];
    int pattern_bits = 0;
    bit checking = 1'b0;
    real first_edge = 0.0;
    real valid_rise = 0.0;
    int failures = 0;
    int case_failures = 0;

    // Each strobe is assigned to the bit in progress one period before the kept decision
    always @(posedge valid) begin
        real lead_time;
        int index;

        valid_rise = $realtime;
        if (checking) begin
            lead_time = valid_rise - KEPT_TO_VALID - CLOCK_PERIOD;
            index = $floor((lead_time - first_edge) / BIT_PERIOD) - PREAMBLE_BITS;
            if (index >= 0 && index < pattern_bits) begin
                deliveries[index]++;
                if (data !== expected[index])
                    case_failures++;
            end
        end
    end

    always @(negedge valid)
        if (checking && ($realtime - valid_rise) != CLOCK_PERIOD)
            case_failures++;

    always @(data)
        if (checking && valid === 1'b1)
            case_failures++;

    // PATTERNS

    task automatic load_pattern(input int pattern_id);
        logic [6:0] lfsr;
        logic [15:0] fixed;

        if (pattern_id == 0) begin
            fixed = 16'b1111_0000_1010_0110;
            pattern_bits = 16;
            for (int i = 0; i < 16; i++)
                expected[i] = fixed[15 - i];
        end else begin
            // PRBS7, runs of up to seven equal bits
            lfsr = 7'h7f;
            pattern_bits = 64;
            for (int i = 0; i < 64; i++) begin
                expected[i] = lfsr[6] ^ lfsr[5];
                lfsr = {lfsr[5:0], expected[i]};
            end
        end
    endtask

    // ONE CASE

    task automatic run_case(input real phase, input real rise_constant, input real fall_constant,
                            input int pattern_id, input int seed);
        int missing;

        tau_rise = rise_constant;
        tau_fall = fall_constant;
        noise_enable = seed != 0;
        noise_seed = seed;
        data_active = 1'b0;
        load_pattern(pattern_id);
        for (int i = 0; i < MAX_BITS; i++)
            deliveries[i] = 0;
        case_failures = 0;

        // Asynchronous release in the middle of the low phase
        rst_n = 1'b0;
        @(posedge clk);
        #(CLOCK_PERIOD * 0.37) rst_n = 1'b1;
        repeat (LEAD_IN_CLOCKS) @(posedge clk);

        // Data edges lie `phase` before a rising edge
        #(CLOCK_PERIOD - phase);
        first_edge = $realtime;
        checking = 1'b1;
        envelope = 0.0;
        envelope_time = $realtime;
        data_active = 1'b1;

        for (int i = 0; i < PREAMBLE_BITS; i++) begin
            set_bit(i % 2 == 0);
            #(BIT_PERIOD);
        end
        for (int i = 0; i < pattern_bits; i++) begin
            set_bit(expected[i]);
            #(BIT_PERIOD);
        end
        for (int i = 0; i < TAIL_BITS; i++) begin
            set_bit(i % 2 == 0);
            #(BIT_PERIOD);
        end
        checking = 1'b0;

        missing = 0;
        for (int i = 0; i < pattern_bits; i++)
            if (deliveries[i] != 1)
                missing++;
        case_failures += missing;

        // Reset must clear every output without a clock edge
        @(posedge clk);
        #(CLOCK_PERIOD * 0.21) rst_n = 1'b0;
        #1;
        if ({data, valid, locked} !== 3'b000)
            case_failures++;

        if (case_failures != 0)
            $display("fail: phase %0.1f us, tau %0.1f/%0.1f us, pattern %0d, seed %0d: %0d",
                     phase / 1000.0, rise_constant / 1000.0, fall_constant / 1000.0, pattern_id,
                     seed, case_failures);
        failures += case_failures;
    endtask

    // SWEEP

    initial begin
        int runs;

        runs = 0;
        for (int p = 0; p < PHASE_STEPS; p++)
            for (int t = 0; t < TAU_COUNT; t++) begin
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_STEP * (t + 1), 0, 0);
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_STEP * (t + 1), 0, 1000 + 7 * p + t);
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_STEP * (t + 1), 1, 0);
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_STEP * (t + 1), 1, 2000 + 7 * p + t);
                runs += 4;
            end

        // ASYMMETRIC STEPS
        // A fast rise and a slow fall (and the reverse) put the two polarities of a record
        // on different clock edges at some phases.
        for (int p = 0; p < PHASE_STEPS; p++)
            for (int t = 0; t < TAU_COUNT; t++) begin
                run_case(p * 500.0, TAU_FAST, TAU_STEP * (t + 1), 0, 0);
                run_case(p * 500.0, TAU_FAST, TAU_STEP * (t + 1), 1, 3000 + 7 * p + t);
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_FAST, 0, 0);
                run_case(p * 500.0, TAU_STEP * (t + 1), TAU_FAST, 1, 4000 + 7 * p + t);
                runs += 4;
            end

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
