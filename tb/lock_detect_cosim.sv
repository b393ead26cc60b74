// Lock detector as the lock bench runs it through d_cosim, with a power-on edge on en.
module lock_detect_cosim (
    input  logic ref_clk,
    input  logic fdiv,
    input  logic en,
    output logic lock
);

  // d_cosim sets an input held from time zero without an event, so an en low from power-up never
  // reaches the detector's asynchronous resets. en is seen high for the first picosecond, so its
  // level at power-up arrives as an edge, as the asynchronous clear of a real flop would see it.
  logic en_seen = 1'b1;

  initial #0.001 en_seen = en;
  always @(en) if ($time > 0) en_seen = en;

  lock_detect detector (.ref_clk, .fdiv, .en(en_seen), .lock);

endmodule
