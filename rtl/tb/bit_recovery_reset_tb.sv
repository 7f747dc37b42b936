`timescale 1ns / 1ps

module bit_recovery_reset_tb;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam real SAMPLE_STEP = 500.0;
    localparam int CHECK_CLOCKS = 60;

    logic clk;
    logic rst_n;
    logic qr;
    logic qf;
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

    // Clock starts high so that the clock gate latch begins closed and unknown
    initial begin
        clk = 1'b1;
        forever begin
            #(CLOCK_PERIOD / 2.0) clk = 1'b0;
            #(CLOCK_PERIOD / 2.0) clk = 1'b1;
        end
    end

    // Comparator decisions are unknown at power-up, then random
    int seed = 17;
    bit decision_r;
    bit decision_f;

    initial begin
        qr = 1'bx;
        qf = 1'bx;
        #(CLOCK_PERIOD * 1.2);
        fork
            forever begin
                @(posedge clk);
                decision_r = $random(seed);
                qr <= #2000 decision_r;
            end
            forever begin
                @(negedge clk);
                decision_f = $random(seed);
                qf <= #2000 decision_f;
            end
        join
    end

    // UNKNOWN COUNTER

    bit released = 1'b0;
    int unknowns = 0;

    initial forever begin
        #(SAMPLE_STEP);
        if (released && (^{data, valid, locked, hold_r, hold_f} === 1'bx))
            unknowns++;
    end

    always @(data or valid or locked or hold_r or hold_f)
        if (released && (^{data, valid, locked, hold_r, hold_f} === 1'bx))
            unknowns++;

    task automatic check_after_release();
        released = 1'b1;
        repeat (CHECK_CLOCKS) @(posedge clk);
    endtask

    // SCENARIOS

    initial begin
        // Power-up with rst_n low from time 0 and release mid-phase
        rst_n = 1'b0;
        #(CLOCK_PERIOD * 2.33) rst_n = 1'b1;
        check_after_release();

        // Short pulse between two clock edges, after lock
        @(posedge clk);
        #(CLOCK_PERIOD * 0.1);
        released = 1'b0;
        rst_n = 1'b0;
        #(CLOCK_PERIOD * 0.2) rst_n = 1'b1;
        check_after_release();

        // Release on the falling edge that reads qr and qf
        @(negedge clk);
        released = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        check_after_release();

        // Release on a rising edge, with both decisions unknown during reset
        @(posedge clk);
        released = 1'b0;
        rst_n = 1'b0;
        force qr = 1'bx;
        force qf = 1'bx;
        repeat (3) @(posedge clk);
        release qr;
        release qf;
        rst_n = 1'b1;
        check_after_release();

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
