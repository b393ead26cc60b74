// Reset test of the lock detector: lock must never be unknown once en has been low.
`timescale 1ns / 1ps
module lock_detect_reset_tb;

  logic ref_clk, fdiv, en;  // unknown until driven, as at power-up
  logic lock;
  bit ref_run = 1'b0, fdiv_run = 1'b0;
  real fdiv_half = 62.5;
  bit watching = 1'b0;
  int samples = 0, unknown = 0;

  lock_detect dut (
      .ref_clk(ref_clk),
      .fdiv(fdiv),
      .en(en),
      .lock(lock)
  );

  // CLOCKS
  initial begin
    wait (ref_run);
    ref_clk = 1'b0;
    forever #62.5 if (ref_run) ref_clk = ~ref_clk;
  end

  initial begin
    wait (fdiv_run);
    #17 fdiv = 1'b0;
    forever #(fdiv_half) if (fdiv_run) fdiv = ~fdiv;
  end

  // SAMPLING
  always #1 if (watching) begin
    samples++;
    if (lock !== 1'b0 && lock !== 1'b1) unknown++;
  end

  always @(lock) if (watching && lock !== 1'b0 && lock !== 1'b1) unknown++;

  // SEQUENCE
  initial begin
    // Power-up with the clocks and en unknown, then en low with no clock
    #10 en = 1'b0;
    #1 watching = 1'b1;
    #500;

    // Clocks start while disabled, then enable
    ref_run = 1'b1;
    fdiv_run = 1'b1;
    #2000 en = 1'b1;
    #20000;

    // A short en pulse in the middle of a window
    #33 en = 1'b0;
    #3 en = 1'b1;
    #12000;

    // Enable with both clocks stopped, then each clock alone, then both
    en = 1'b0;
    ref_run = 1'b0;
    fdiv_run = 1'b0;
    #500 en = 1'b1;
    #2000 fdiv_run = 1'b1;
    #5000 fdiv_run = 1'b0;
    ref_run = 1'b1;
    #5000 fdiv_run = 1'b1;
    #12000;

    // Reference stopped after lock, then restarted
    ref_run = 1'b0;
    #5000 ref_run = 1'b1;
    #12000;

    // Divided clock three times faster, then en low with both clocks running
    fdiv_half = 62.5 / 3;
    #10000 en = 1'b0;
    #1000;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
