// Unit bench of atc_lockdet: lock count, each cause of loss, stickiness.
`timescale 1ps/1fs

module lockdet_tb;

    localparam int SMALL_CYCLES = 8;
    localparam int LOCK_BOUND   = 64;
    localparam int LOSS_BOUND   = 1024;

    logic               clk_ref = 0;
    logic               rst_n;
    logic               run;
    logic signed [23:0] phase;
    logic               end_code, fine_rail, band_left;
    logic               lock, lost;
    logic        [1:0]  cause;
    logic               lock_product, lost_product;
    logic        [1:0]  cause_product;

    int passed = 0;
    int failed = 0;

    always #2000 clk_ref = ~clk_ref;

    atc_lockdet #(.LOCK_CYCLES(SMALL_CYCLES)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .phase(phase), .end_code(end_code),
        .fine_rail(fine_rail), .band_left(band_left), .lock(lock), .lost(lost), .cause(cause)
    );

    atc_lockdet dut_product (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .phase(phase), .end_code(end_code),
        .fine_rail(fine_rail), .band_left(band_left), .lock(lock_product), .lost(lost_product),
        .cause(cause_product)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: phase=%0d lock=%b lost=%b cause=%0d",
                     what, $time, phase, lock, lost, cause);
        end
    endtask

    // Inputs change at the falling edge, as from the filter's registers.
    task automatic period(input int value, input bit end_now = 0, input bit rail = 0, input bit left = 1);
        phase = 24'(value);
        end_code = end_now;
        fine_rail = rail;
        band_left = left;
        @(negedge clk_ref);
    endtask

    task automatic restart();
        run = 0;
        period(0);
        check(!lock && !lost && cause == 0, "run low clears lock, lost and cause");
        run = 1;
    endtask

    task automatic lock_up();
        restart();
        repeat (SMALL_CYCLES) period(0);
        check(lock && !lost, "locked");
    endtask

    initial begin
        rst_n = 0; run = 0; phase = 0; end_code = 0; fine_rail = 0; band_left = 1;
        #9000 rst_n = 1;
        @(negedge clk_ref);

        // IDLE
        repeat (20) period(0);
        check(!lock && !lost && cause == 0, "no lock while run is low");

        // LOCK AFTER LOCK_CYCLES, NOT BEFORE
        run = 1;
        repeat (SMALL_CYCLES - 1) period(LOCK_BOUND);
        check(!lock, "no lock after LOCK_CYCLES - 1 periods at the bound");
        period(-LOCK_BOUND);
        check(lock && !lost && cause == 0, "lock after LOCK_CYCLES periods");

        // A PERIOD OUTSIDE THE BOUND RESTARTS THE COUNT
        restart();
        repeat (SMALL_CYCLES - 1) period(10);
        period(LOCK_BOUND + 1);
        check(!lock, "count restarts above the bound");
        repeat (SMALL_CYCLES - 1) period(-10);
        check(!lock, "no lock before a full count after the restart");
        period(-LOCK_BOUND - 1);
        repeat (SMALL_CYCLES - 1) period(0);
        check(!lock, "count restarts below the bound");
        period(0);
        check(lock, "lock after a full count");

        // NO LOSS BEFORE LOCK
        restart();
        period(5000, 1);
        period(-5000, 1, 1, 0);
        period(0, 1, 1, 0);
        check(!lost && !lock && cause == 0, "acquisition does not report loss");
        repeat (SMALL_CYCLES) period(0);
        check(lock && !lost, "lock after acquisition");

        // LOCK HOLDS INSIDE THE LOSS BOUND
        repeat (5) period(LOSS_BOUND);
        repeat (5) period(-LOSS_BOUND);
        period(0, 1);
        period(0, 0);
        period(0, 1);
        period(0, 0, 1, 1);
        check(lock && !lost, "lock holds: phase at the loss bound, lone end codes, rail with a band left");

        // CAUSE 2: PHASE BEYOND THE BOUND, BOTH SIGNS
        period(LOSS_BOUND + 1);
        check(!lock && lost && cause == 2, "phase above the loss bound");
        lock_up();
        period(-LOSS_BOUND - 1);
        check(!lock && lost && cause == 2, "phase below the loss bound");
        lock_up();
        period(-(1 << 23));
        check(lost && cause == 2, "most negative phase");
        lock_up();
        period((1 << 23) - 1);
        check(lost && cause == 2, "most positive phase");

        // CAUSE 1: END CODE TWICE RUNNING
        lock_up();
        period(0, 1);
        check(lock && !lost, "one end code");
        period(0, 1);
        check(!lock && lost && cause == 1, "end code twice running");

        // an end code in the last period before lock counts towards the pair
        restart();
        repeat (SMALL_CYCLES - 1) period(0);
        period(0, 1);
        check(lock, "lock with an end code in the period");
        period(0, 1);
        check(lost && cause == 1, "pair straddling the lock edge");

        // CAUSE 3: FINE AT A RAIL WITH NO BAND LEFT
        lock_up();
        period(0, 0, 1, 0);
        check(!lock && lost && cause == 3, "fine at a rail with no band left");

        // PRIORITY: END CODE, PHASE, RAIL
        lock_up();
        period(0, 1);
        period(LOSS_BOUND + 1, 1, 1, 0);
        check(lost && cause == 1, "end code pair first");
        lock_up();
        period(-LOSS_BOUND - 1, 0, 1, 0);
        check(lost && cause == 2, "phase before rail");

        // LOST IS STICKY
        lock_up();
        period(0, 0, 1, 0);
        check(lost && cause == 3, "lost by rail");
        repeat (3 * SMALL_CYCLES) period(0);
        period(0, 1);
        period(5000, 1);
        check(!lock && lost && cause == 3, "lost and its cause held while run is high");

        // RUN FALLS, THEN LOCK AGAIN
        lock_up();
        check(cause == 0, "cause cleared by a new run");

        // PRODUCT COUNT OF 64
        restart();
        repeat (63) period(3);
        check(!lock_product, "product: no lock after 63 periods");
        period(-3);
        check(lock_product && !lost_product, "product: lock after 64 periods");
        period(1025);
        check(!lock_product && lost_product && cause_product == 2, "product: loss above 4 cycles");

        // RESET
        rst_n = 0;
        #10;
        check(!lock && !lost && cause == 0 && !lock_product && !lost_product, "reset clears");

        $display("lockdet_tb: fine_rail stands for atc_filter's rail, the PI output at or beyond 0 or 64, not the shaped code");
        $display("lockdet_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "lockdet_tb failed");
        $finish;
    end

endmodule
