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
  localparam real EdgeToleranceNs = 1.0;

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
  logic fdiv_quintuple = 1'b0;
  logic fdiv_directed = 1'b0;
  logic hold_high = 1'b0, hold_low = 1'b0, use_skewed = 1'b0;
  logic [2:0] fdiv_source = 3'd0;  // 0 model, 1 three times, 2 stopped, 3 directed, 4 five times
  real skew_offset = 0.0;
  int skew_period = 2;  // ref edges in one repeat of the early and late pattern

  // Directed fdiv stream: edges_per_window rising edges in every 32 reference cycles, each placed
  // from its own index so that rounding never adds up, and none from skip_from to skip_to.
  real directed_period = RefPeriod, directed_start = 0.0;
  real skip_from = -1.0, skip_to = -1.0;
  int directed_setting = 0;

  logic model_ref, detector_ref, detector_fdiv;
  logic clk, fdiv, lock;

  always #(RefPeriod / 2) ref_ideal = ~ref_ideal;
  always #(RefPeriod / 6) fdiv_triple = ~fdiv_triple;
  always #(RefPeriod / 10) fdiv_quintuple = ~fdiv_quintuple;

  // Rising edges run early and late about the ideal grid plus the loop's own skew. With a
  // skew_period of 2 they alternate; with 3 the pattern is early, late, late.
  initial
    for (int k = 0; ; k++) begin
      real rise;
      rise = RefPeriod / 2 + k * RefPeriod + skew_offset + ((k % skew_period) ? SkewNs : -SkewNs);
      if (rise > $realtime) #(rise - $realtime);
      ref_skewed = 1'b1;
      #(RefPeriod / 2) ref_skewed = 1'b0;
    end

  initial begin : directed_stream
    int setting, k;
    real rise;
    setting = -1;
    k = 0;
    forever begin
      if (setting != directed_setting) begin
        setting = directed_setting;
        k = 0;
      end
      rise = directed_start + k * directed_period;
      if (rise > $realtime) #(rise - $realtime);
      if (setting == directed_setting) begin
        if (!(rise >= skip_from && rise < skip_to) && rise >= $realtime - 0.001) begin
          fdiv_directed = 1'b1;
          fdiv_directed <= #(directed_period / 2) 1'b0;
        end
        k++;
      end
    end
  end

  assign model_ref = hold_high ? 1'b1 : hold_low ? 1'b0 : ref_ideal;
  assign detector_ref = use_skewed ? ref_skewed : model_ref;
  always_comb
    case (fdiv_source)
      3'd0: detector_fdiv = fdiv;
      3'd1: detector_fdiv = fdiv_triple;
      3'd3: detector_fdiv = fdiv_directed;
      3'd4: detector_fdiv = fdiv_quintuple;
      default: detector_fdiv = 1'b0;
    endcase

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

  int watchdog_fires = 0;

  always @(posedge dut.ref_lost) watchdog_fires++;

  real last_lock_rise = 0.0, last_lock_fall = 0.0;

  always @(lock) begin
    if (lock === 1'b1) last_lock_rise = $realtime;
    if (lock === 1'b0) last_lock_fall = $realtime;
    if (lock === 1'b1) lock_seen = 1'b1;
    if (lock === 1'b0 && lock_seen) lock_dropped = 1'b1;
    if (lock !== 1'b0 && lock !== 1'b1 && en === 1'b1) lock_unknown = 1'b1;
  end

  // HELPERS
  task automatic report(input string name, input bit passed, input string detail);
    if (!passed) failures++;
    $display("case %s: %s, %s", name, passed ? "pass" : "FAIL", detail);
  endtask

  task automatic restart(input bit ref_stopped, input logic [2:0] source);
    en = 1'b0;
    use_skewed = 1'b0;
    hold_high = 1'b0;
    hold_low = ref_stopped;
    fdiv_source = source;
    #(DisabledNs);
    lock_seen = 1'b0;
    lock_dropped = 1'b0;
    lock_unknown = 1'b0;
    watchdog_fires = 0;
    en = 1'b1;
  endtask

  // The first directed edge lands 40 ns after a ref edge, well clear of the sampling edges
  task automatic directed(input int edges_per_window);
    @(posedge ref_ideal);
    skip_from = -1.0;
    skip_to = -1.0;
    directed_period = WindowNs / edges_per_window;
    directed_start = $realtime + 40.0;
    directed_setting++;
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
    restart(1'b0, 3'd0);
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

  // A stream of edges_per_window edges from en: lock only for 31 to 33, at the end of the second window
  task automatic directed_count(input string name, input int edges_per_window);
    real start, lock_time;
    bit expected;
    string seen;
    restart(1'b0, 3'd3);
    start = $realtime;
    directed(edges_per_window);
    expected = edges_per_window >= 31 && edges_per_window <= 33;
    wait_lock(start, 6 * WindowNs, lock_time);
    while ($realtime - start < 6 * WindowNs) #1;
    seen = "lock low";
    if (lock_time >= 0) seen = $sformatf("lock at %.3f us", lock_time / 1000);
    if (lock_dropped) seen = {seen, ", dropped later"};
    if (expected)
      report(name, lock_time > EarliestLockNs && lock_time <= EarliestLockNs + RefPeriod + EdgeToleranceNs
                 && !lock_dropped && !lock_unknown && lock === 1'b1,
             $sformatf("%0d edges a window, %s in %.0f us, expected at %.3f to %.3f us", edges_per_window, seen,
                       6 * WindowNs / 1000, EarliestLockNs / 1000, (EarliestLockNs + RefPeriod) / 1000));
    else
      report(name, !lock_seen && !lock_unknown && lock === 1'b0,
             $sformatf("%0d edges a window, %s in %.0f us, expected low", edges_per_window, seen, 6 * WindowNs / 1000));
  endtask

  // Lock, then ref skewed about fdiv in a pattern of period ref edges for five windows
  task automatic skew_case(input string name, input int period, input string pattern);
    real start, lock_time;
    string note;
    restart(1'b0, 3'd0);
    start = $realtime;
    wait_lock(start, RunNs, lock_time);
    if (lock_time < 0) report(name, 1'b0, "no lock before the skew started");
    else begin
      #(WindowNs);
      skew_offset = fdiv_skew;
      skew_period = period;
      @(posedge ref_ideal);
      #(RefPeriod / 4) use_skewed = 1'b1;
      lock_dropped = 1'b0;
      #(5 * WindowNs);
      note = "kept";
      if (lock_dropped) note = "dropped";
      report(name, !lock_dropped && lock === 1'b1,
             $sformatf("lock %s over 5 windows, ref %.1f ns %s fdiv (loop skew %.2f ns)",
                       note, SkewNs, pattern, skew_offset));
      use_skewed = 1'b0;
      skew_period = 2;
    end
  endtask

  // CASES
  initial begin
    real start, lock_time, settle_time, bound, unlock_time;
    string note;

    #1 en = 1'b0;

    // Lock after enable
    restart(1'b0, 3'd0);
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
    restart(1'b1, 3'd0);
    run_without_lock("ref_absent");
    restart(1'b0, 3'd1);
    run_without_lock("fdiv_three_times");
    restart(1'b0, 3'd2);
    run_without_lock("fdiv_stopped");

    // Reference edges alternating early and late about fdiv
    skew_case("ref_alternating", 2, "either side of");

    // Directed window counts
    directed_count("fdiv_30_edges", 30);
    directed_count("fdiv_31_edges", 31);
    directed_count("fdiv_33_edges", 33);
    directed_count("fdiv_34_edges", 34);

    // Two good windows, not one
    restart(1'b0, 3'd3);
    start = $realtime;
    directed(32);
    while ($realtime - start < EarliestLockNs - WindowNs + RefPeriod + EdgeToleranceNs) #1;
    note = lock === 1'b0 ? "low" : "not low";
    wait_lock(start, 3 * WindowNs, lock_time);
    report("lock_after_two_windows",
           note == "low" && lock_time > EarliestLockNs && lock_time <= EarliestLockNs + RefPeriod + EdgeToleranceNs,
           $sformatf("32 edges a window, lock %s at the end of the first window (%.3f us), asserted at %.3f us, expected %.3f to %.3f us",
                     note, (EarliestLockNs - WindowNs + RefPeriod) / 1000, lock_time / 1000, EarliestLockNs / 1000,
                     (EarliestLockNs + RefPeriod) / 1000));

    // One bad window after lock: four edges left out in its middle
    restart(1'b0, 3'd3);
    start = $realtime;
    directed(32);
    wait_lock(start, 3 * WindowNs, lock_time);
    if (lock_time < 0) report("bad_window_after_lock", 1'b0, "no lock before the bad window");
    else begin
      real locked_at, fell, returned;
      locked_at = last_lock_rise;
      skip_from = locked_at + WindowNs + 1000.0;
      skip_to = skip_from + 4 * RefPeriod;
      wait_unlock(locked_at, 3 * WindowNs, fell);
      if (fell >= 0) fell = last_lock_fall - locked_at;
      returned = -1.0;
      if (fell >= 0) begin
        wait_lock(locked_at, 6 * WindowNs, returned);
        if (returned >= 0) returned = last_lock_rise - locked_at;
      end
      note = "never fell";
      if (fell >= 0) note = $sformatf("fell %.3f us after lock", fell / 1000);
      if (fell >= 0 && returned >= 0) note = {note, $sformatf(", returned %.3f us after lock", returned / 1000)};
      if (fell >= 0 && returned < 0) note = {note, ", never returned"};
      report("bad_window_after_lock",
             fell >= 0 && returned >= 0 && fell >= 2 * WindowNs - EdgeToleranceNs && fell <= 2 * WindowNs + EdgeToleranceNs
                 && returned >= 4 * WindowNs - EdgeToleranceNs && returned <= 4 * WindowNs + EdgeToleranceNs,
             $sformatf("28 edges in the second window after lock, lock %s, expected %.3f and %.3f us", note,
                       2 * WindowNs / 1000, 4 * WindowNs / 1000));
    end

    // Reference edges early, late, late about fdiv, a period that does not divide 32
    skew_case("ref_skew_period_three", 3, "early, late, late about");

    // fdiv above four times ref, as at the start of a cold fast run: the watchdog fires with
    // the reference running, which must never set lock
    restart(1'b0, 3'd4);
    #(RunNs);
    note = "low";
    if (lock_seen) note = "asserted";
    report("fdiv_five_times", !lock_seen && !lock_unknown && lock === 1'b0,
           $sformatf("lock %s in %.0f us, watchdog fired %0d times", note, RunNs / 1000, watchdog_fires));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
