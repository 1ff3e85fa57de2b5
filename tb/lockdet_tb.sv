// Unit bench of atc_lockdet: lock on the 16-period mean, each cause of loss, re-arming and the sticky lost bit.
`timescale 1ps/1fs

module lockdet_tb;

    localparam int SMALL_CYCLES = 32;
    localparam int LOCK_BOUND   = 64;
    localparam int LOSS_BOUND   = 1024;
    localparam int RAIL_CYCLES  = 16;

    logic               clk_ref = 0;
    logic               rst_n;
    logic               run;
    logic signed [23:0] phase;
    logic               end_code, fine_rail, band_left, ref_lost, div_stopped, unpaired, clear_lost;
    logic               lock, lost, loss;
    logic        [2:0]  cause;
    logic               lock_product, lost_product, loss_product;
    int                 losses = 0;
    logic        [2:0]  cause_product;

    int passed = 0;
    int failed = 0;

    always #2000 clk_ref = ~clk_ref;

    atc_lockdet #(.LOCK_CYCLES(SMALL_CYCLES)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .phase(phase), .end_code(end_code),
        .fine_rail(fine_rail), .band_left(band_left), .ref_lost(ref_lost), .div_stopped(div_stopped),
        .unpaired(unpaired), .clear_lost(clear_lost), .lock(lock), .loss(loss), .lost(lost), .cause(cause)
    );

    atc_lockdet dut_product (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .phase(phase), .end_code(end_code),
        .fine_rail(fine_rail), .band_left(band_left), .ref_lost(ref_lost), .div_stopped(div_stopped),
        .unpaired(unpaired), .clear_lost(clear_lost), .lock(lock_product), .loss(loss_product), .lost(lost_product),
        .cause(cause_product)
    );

    always @(posedge clk_ref) #1 losses += loss;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: phase=%0d lock=%b lost=%b cause=%0d",
                     what, $time, phase, lock, lost, cause);
        end
    endtask

    // Inputs change at the falling edge, as from the filter's registers.
    task automatic period(input int value, input bit end_now = 0, input bit rail = 0, input bit left = 1,
                          input bit reference = 0, input bit divider = 0, input bit clear = 0,
                          input bit unpaired_now = 0);
        phase = 24'(value);
        unpaired = unpaired_now;
        end_code = end_now;
        fine_rail = rail;
        band_left = left;
        ref_lost = reference;
        div_stopped = divider;
        clear_lost = clear;
        @(negedge clk_ref);
    endtask

    task automatic clear();
        period(0, 0, 0, 1, 0, 0, 1);
        check(!lost && cause == 0, "clear_lost clears lost and cause");
    endtask

    task automatic restart();
        run = 0;
        period(0);
        check(!lock, "run low clears lock");
        clear();
        run = 1;
    endtask

    task automatic lock_up();
        restart();
        repeat (SMALL_CYCLES) period(0);
        check(lock && !lost, "locked");
    endtask

    initial begin
        rst_n = 0; run = 0; phase = 0; end_code = 0; fine_rail = 0; band_left = 1;
        ref_lost = 0; div_stopped = 0; clear_lost = 0; unpaired = 0;
        #9000 rst_n = 1;
        @(negedge clk_ref);

        // IDLE
        repeat (40) period(0);
        check(!lock && !lost && cause == 0, "no lock while run is low");

        // LOCK ON THE MEAN, AFTER LOCK_CYCLES AND NOT BEFORE
        // Each period lies three bounds out, but each window's mean is zero.
        run = 1;
        for (int n = 0; n < SMALL_CYCLES - 1; n++) period(n % 2 ? 3 * LOCK_BOUND : -3 * LOCK_BOUND);
        check(!lock, "no lock after LOCK_CYCLES - 1 periods");
        period(3 * LOCK_BOUND);
        check(lock && !lost && cause == 0, "lock after LOCK_CYCLES periods with every window's mean at zero");

        // A WINDOW'S MEAN AT THE BOUND COUNTS, ONE ABOVE IT RESTARTS THE COUNT
        restart();
        repeat (16) period(LOCK_BOUND);
        repeat (15) period(-LOCK_BOUND);
        period(-LOCK_BOUND - 16);
        check(!lock, "second window's mean 1/256 beyond the bound: no lock");
        repeat (15) period(-LOCK_BOUND);
        period(-LOCK_BOUND + 16);
        check(!lock, "count restarted after the window beyond the bound");
        repeat (16) period(LOCK_BOUND);
        check(lock, "two windows with means inside the bound, the second exactly at it: lock");

        // NO LOSS BEFORE LOCK
        restart();
        period(5000, 1);
        period(-5000, 1, 1, 0);
        period(0, 1, 1, 0);
        check(!lost && !lock && cause == 0, "acquisition does not report loss");
        repeat (SMALL_CYCLES - 1) period(0);
        check(!lock, "end codes twice running empty the window count");
        period(0);
        check(lock && !lost, "lock LOCK_CYCLES after the last end code");
        restart();
        repeat (SMALL_CYCLES - 2) period(0);
        period(0, 1);
        period(0);
        check(lock, "a lone end code while acquiring counts as a period");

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

        // end codes twice running at the end of the count hold lock off
        restart();
        repeat (SMALL_CYCLES - 2) period(0);
        period(0, 1);
        period(0, 1);
        check(!lock, "no lock with end codes in the last two periods");
        repeat (SMALL_CYCLES) period(0);
        check(lock && !lost, "lock a whole count after them");

        // CAUSE 3: FINE AT A RAIL WITH NO BAND LEFT FOR RAIL_CYCLES PERIODS RUNNING
        lock_up();
        repeat (RAIL_CYCLES - 1) period(0, 0, 1, 0);
        check(lock && !lost, "rail with no band left for RAIL_CYCLES - 1 periods: lock holds");
        period(0);
        repeat (RAIL_CYCLES - 1) period(0, 0, 1, 0);
        check(lock && !lost, "one period off the rail restarts the count");
        repeat (RAIL_CYCLES + 4) period(0, 0, 1, 1);
        check(lock && !lost, "rail with a band left never counts");
        repeat (RAIL_CYCLES - 1) period(0, 0, 1, 0);
        losses = 0;
        period(0, 0, 1, 0);
        check(!lock && lost && cause == 3 && losses == 1, "fine at a rail with no band left, the 16th period running: loss");

        // CAUSE 6: A PERIOD WITHOUT EXACTLY ONE DIVIDER EDGE, IN LOCK ONLY
        lock_up();
        losses = 0;
        period(0, 0, 0, 1, 0, 0, 0, 1);
        check(!lock && lost && cause == 6 && losses == 1, "unpaired period in lock: loss at once, cause 6, one loss pulse");
        period(0);
        check(losses == 1, "loss is a single pulse");
        restart();
        repeat (SMALL_CYCLES - 2) period(0);
        period(0, 0, 0, 1, 0, 0, 0, 1);
        check(!lost && losses == 1, "unpaired period while acquiring is no loss");
        lock_up();
        period(0, 1);
        losses = 0;
        period(LOSS_BOUND + 1, 1, 1, 0, 0, 0, 0, 1);
        check(lost && cause == 6 && losses == 1, "the unpaired period is named before the end codes it brings");
        lock_up();
        losses = 0;
        period(0, 0, 0, 1, 1, 0, 0, 1);
        check(lost && cause == 4 && losses == 0, "reference watchdog named before pairing, and it gives no loss pulse");

        // PRIORITY: END CODE, PHASE, RAIL; A LOSS PULSE WITH EACH
        lock_up();
        period(0, 1);
        losses = 0;
        period(LOSS_BOUND + 1, 1, 1, 0);
        check(lost && cause == 1 && losses == 1, "end code pair first");
        lock_up();
        repeat (RAIL_CYCLES - 1) period(0, 0, 1, 0);
        losses = 0;
        period(-LOSS_BOUND - 1, 0, 1, 0);
        check(lost && cause == 2 && losses == 1, "phase before rail");

        // RE-ARMING: LOCK COMES BACK BY ITSELF, LOST AND ITS CAUSE STAY FOR SOFTWARE
        lock_up();
        repeat (RAIL_CYCLES) period(0, 0, 1, 0);
        check(lost && cause == 3, "lost by rail");
        repeat (SMALL_CYCLES - 1) period(0);
        check(!lock, "no lock within LOCK_CYCLES - 1 periods of the loss");
        period(0);
        check(lock && lost && cause == 3, "lock again after LOCK_CYCLES, lost and its cause kept");
        run = 0;
        repeat (4) period(0);
        run = 1;
        check(!lock && lost && cause == 3, "run low clears lock but not lost");
        clear();
        check(!lock, "clear_lost leaves lock alone");

        // CAUSES 4 AND 5: THE WATCHDOGS, IN LOCK AND WHILE ACQUIRING
        // The sequencer takes their reports itself, so they give no loss pulse.
        lock_up();
        losses = 0;
        period(0, 0, 0, 1, 1);
        check(!lock && lost && cause == 4 && losses == 0, "reference watchdog: lock cleared at once, cause 4");
        lock_up();
        period(0, 0, 0, 1, 0, 1);
        check(!lock && lost && cause == 5, "divider check: lock cleared at once, cause 5");
        lock_up();
        period(0, 0, 0, 1, 1, 1);
        check(!lock && lost && cause == 4, "both at once: the reference is named");
        restart();
        repeat (SMALL_CYCLES - 2) period(0);
        period(0, 0, 0, 1, 0, 1);
        check(!lock && lost && cause == 5, "divider check while acquiring sets lost");
        repeat (SMALL_CYCLES - 1) period(0);
        check(!lock, "the watchdog emptied the window count");
        period(0);
        check(lock, "lock LOCK_CYCLES after the watchdog");
        restart();
        period(0, 0, 0, 1, 1, 0, 1);
        check(lost && cause == 4, "a loss wins over clear_lost at the same edge");

        // PRODUCT: 64 PERIODS, BOUND 64 ON THE MEAN
        restart();
        repeat (63) period(64);
        check(!lock_product, "product: no lock after 63 periods");
        period(64);
        check(lock_product && !lost_product, "product: lock after 64 periods with the mean at the bound");
        period(1025);
        check(!lock_product && lost_product && cause_product == 2, "product: loss above 4 cycles");
        lock_up();
        repeat (64 - SMALL_CYCLES) period(0);
        repeat (15) period(0, 0, 1, 0);
        check(lock_product, "product: 15 periods at the rail with no band left hold lock");
        period(0, 0, 1, 0);
        check(!lock_product && lost_product && cause_product == 3, "product: the 16th period loses lock by the rail");
        restart();
        repeat (48) period(0);
        repeat (16) period(65);
        check(!lock_product, "product: last window's mean 65: no lock");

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
