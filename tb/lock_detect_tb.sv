// Self-checking testbench of the lock detector around the loop model.
`timescale 1ns / 1ps
module lock_detect_tb;

  localparam real RefPeriod = 125.0;
  localparam real WindowNs = 32 * RefPeriod;
  localparam real RunNs = 30000.0;
  localparam real SettleTolerance = 0.005;
  localparam real RefStopLimitNs = 3000.0;
  localparam real SkewNs = 1.5;
  localparam real DisabledNs = 2000.0;

  // Reset release takes four reference edges and priming one, so two windows end at the 69th
  // edge after en at the earliest.
  localparam real EarliestLockNs = 4 * RefPeriod + 2 * WindowNs;

  // After the loop settles, the first whole window ends within two windows, the second one
  // window later, and the synchronisers and resets add a few reference cycles.
  localparam real LockAfterSettleNs = 3 * WindowNs + 6 * RefPeriod;

  // STIMULUS
  logic en;  // unknown until driven, as at power-up
  logic ref_ideal = 1'b0;
  logic ref_skewed = 1'b0;
  logic fdiv_triple = 1'b0;
  logic hold_high = 1'b0, hold_low = 1'b0, use_skewed = 1'b0;
  logic [1:0] fdiv_source = 2'd0;  // 0 model, 1 three times, 2 stopped
  real skew_offset = 0.0;

  logic model_ref, detector_ref, detector_fdiv;
  logic clk, fdiv, lock;

  always #(RefPeriod / 2) ref_ideal = ~ref_ideal;
  always #(RefPeriod / 6) fdiv_triple = ~fdiv_triple;

  // Rising edges alternate early and late about the ideal grid plus the loop's own skew.
  initial
    for (int k = 0; ; k++) begin
      real rise;
      rise = RefPeriod / 2 + k * RefPeriod + skew_offset + ((k % 2) ? SkewNs : -SkewNs);
      if (rise > $realtime) #(rise - $realtime);
      ref_skewed = 1'b1;
      #(RefPeriod / 2) ref_skewed = 1'b0;
    end

  assign model_ref = hold_high ? 1'b1 : hold_low ? 1'b0 : ref_ideal;
  assign detector_ref = use_skewed ? ref_skewed : model_ref;
  assign detector_fdiv = fdiv_source == 2'd0 ? fdiv : fdiv_source == 2'd1 ? fdiv_triple : 1'b0;

  pll_loop loop (
      .en(en),
      .ref_clk(model_ref),
      .clk(clk),
      .fdiv(fdiv)
  );

  lock_detect dut (
      .ref_clk(detector_ref),
      .fdiv(detector_fdiv),
      .en(en),
      .lock(lock)
  );

  // MONITORS
  real last_ref_rise = 0.0, last_fdiv_rise = 0.0, last_unsettled = 0.0;
  real fdiv_skew = 0.0;
  bit lock_seen = 1'b0, lock_dropped = 1'b0, lock_unknown = 1'b0;
  int failures = 0;

  always @(posedge model_ref) last_ref_rise = $realtime;

  always @(posedge fdiv) begin
    real period, skew;
    period = $realtime - last_fdiv_rise;
    if (period > RefPeriod * (1 + SettleTolerance) || period < RefPeriod * (1 - SettleTolerance))
      last_unsettled = $realtime;
    last_fdiv_rise = $realtime;
    skew = $realtime - last_ref_rise;
    if (skew > RefPeriod / 2) skew = skew - RefPeriod;
    fdiv_skew = 0.9 * fdiv_skew + 0.1 * skew;
  end

  always @(lock) begin
    if (lock === 1'b1) lock_seen = 1'b1;
    if (lock === 1'b0 && lock_seen) lock_dropped = 1'b1;
    if (lock !== 1'b0 && lock !== 1'b1 && en === 1'b1) lock_unknown = 1'b1;
  end

  // HELPERS
  task automatic report(input string name, input bit passed, input string detail);
    if (!passed) failures++;
    $display("case %s: %s, %s", name, passed ? "pass" : "FAIL", detail);
  endtask

  task automatic restart(input bit ref_stopped, input logic [1:0] source);
    en = 1'b0;
    use_skewed = 1'b0;
    hold_high = 1'b0;
    hold_low = ref_stopped;
    fdiv_source = source;
    #(DisabledNs);
    lock_seen = 1'b0;
    lock_dropped = 1'b0;
    lock_unknown = 1'b0;
    en = 1'b1;
  endtask

  task automatic wait_lock(input real start, input real limit, output real lock_time);
    while (lock !== 1'b1 && $realtime - start < limit) #1;
    lock_time = lock === 1'b1 ? $realtime - start : -1.0;
  endtask

  task automatic wait_unlock(input real start, input real limit, output real unlock_time);
    while (lock !== 1'b0 && $realtime - start < limit) #1;
    unlock_time = lock === 1'b0 ? $realtime - start : -1.0;
  endtask

  task automatic run_without_lock(input string name);
    string state;
    #(RunNs);
    state = "low";
    if (lock_seen) state = "asserted";
    report(name, !lock_seen && !lock_unknown && lock === 1'b0,
           $sformatf("lock %s in %.0f us", state, RunNs / 1000));
  endtask

  task automatic ref_stop(input string name, input bit high);
    real start, lock_time, stop_time, unlock_time;
    string again;
    restart(1'b0, 2'd0);
    start = $realtime;
    wait_lock(start, RunNs, lock_time);
    if (lock_time < 0) begin
      report(name, 1'b0, "no lock before the reference stopped");
      return;
    end
    #(WindowNs);
    if (high) begin
      @(posedge ref_ideal) hold_high = 1'b1;
    end else begin
      @(negedge ref_ideal) hold_low = 1'b1;
    end
    stop_time = last_ref_rise;
    if (lock !== 1'b1) begin
      report(name, 1'b0, "lock not held up to the last reference edge");
      return;
    end
    wait_unlock(stop_time, RefStopLimitNs + WindowNs, unlock_time);
    lock_seen = 1'b0;
    #(3 * WindowNs);  // no fresh window can pass while the reference is stopped
    again = "";
    if (lock_seen) again = ", then asserted again";
    report(name, unlock_time >= 0 && unlock_time <= RefStopLimitNs && !lock_seen,
           $sformatf("lock fell %.2f us after the last reference edge (limit %.1f us)%s",
                     unlock_time / 1000, RefStopLimitNs / 1000, again));
  endtask

  // CASES
  initial begin
    real start, lock_time, settle_time, bound, unlock_time;
    string note;

    #1 en = 1'b0;

    // Lock after enable
    restart(1'b0, 2'd0);
    start = $realtime;
    last_unsettled = start;
    wait_lock(start, RunNs, lock_time);
    while ($realtime - start < RunNs) #1;
    settle_time = last_unsettled - start;
    bound = settle_time + LockAfterSettleNs;
    if (lock_time < 0) wait_lock(start, bound, lock_time);
    note = "";
    if (settle_time >= RunNs) note = ", loop never within 0.5%";
    if (lock_dropped) note = {note, ", dropped later"};
    if (lock_unknown) note = {note, ", unknown"};
    report("lock_after_enable",
           lock_time >= EarliestLockNs && lock_time <= bound && settle_time < RunNs
               && !lock_dropped && !lock_unknown,
           $sformatf("lock at %.2f us, loop within 0.5%% from %.2f us, window %.2f to %.2f us%s",
                     lock_time / 1000, settle_time / 1000, EarliestLockNs / 1000, bound / 1000,
                     note));

    // Clear on en falling
    if (lock !== 1'b1) report("clear_on_disable", 1'b0, "no lock to clear");
    else begin
      en = 1'b0;
      #1;
      note = "lock low 1 ns after en fell";
      if (lock !== 1'b0) note = "lock not low 1 ns after en fell";
      unlock_time = lock === 1'b0 ? 1.0 : -1.0;
      #(DisabledNs);
      report("clear_on_disable", unlock_time > 0 && lock === 1'b0, note);
    end

    // Reference stopped after lock
    ref_stop("ref_held_high", 1'b1);
    ref_stop("ref_held_low", 1'b0);

    // Never locks
    restart(1'b1, 2'd0);
    run_without_lock("ref_absent");
    restart(1'b0, 2'd1);
    run_without_lock("fdiv_three_times");
    restart(1'b0, 2'd2);
    run_without_lock("fdiv_stopped");

    // Reference edges alternating early and late about fdiv
    restart(1'b0, 2'd0);
    start = $realtime;
    wait_lock(start, RunNs, lock_time);
    if (lock_time < 0) report("ref_alternating", 1'b0, "no lock before the skew started");
    else begin
      #(WindowNs);
      skew_offset = fdiv_skew;
      @(posedge ref_ideal);
      #(RefPeriod / 4) use_skewed = 1'b1;
      lock_dropped = 1'b0;
      #(5 * WindowNs);
      note = "kept";
      if (lock_dropped) note = "dropped";
      report("ref_alternating", !lock_dropped && lock === 1'b1,
             $sformatf("lock %s over 5 windows, ref %.1f ns either side of fdiv (loop skew %.2f ns)",
                       note, SkewNs, skew_offset));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
