// Lock detector: counts divided edges in reference windows, with a watchdog for a stopped reference.
module lock_detect (
    input  logic ref_clk,
    input  logic fdiv,
    input  logic en,
    output logic lock
);

  localparam int CountWidth = 8;
  localparam int WindowCycles = 32;
  localparam int StaleLimit = 4;

  function automatic logic [CountWidth-1:0] gray_to_binary(input logic [CountWidth-1:0] gray);
    logic [CountWidth-1:0] binary;
    binary[CountWidth-1] = gray[CountWidth-1];
    for (int i = CountWidth - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [CountWidth-1:0] binary_to_gray(input logic [CountWidth-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // RESET SYNCHRONISERS
  // Every reset asserts at once and releases on its own clock.
  logic ref_reset_n, ref_reset_meta;
  logic fdiv_reset_n, fdiv_reset_meta;
  logic window_reset_n, window_reset_meta;
  logic ref_lost;  // fdiv domain, reference stopped
  logic window_clear_n;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) {ref_reset_n, ref_reset_meta} <= 2'b00;
    else {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  always_ff @(posedge fdiv or negedge en)
    if (!en) {fdiv_reset_n, fdiv_reset_meta} <= 2'b00;
    else {fdiv_reset_n, fdiv_reset_meta} <= {fdiv_reset_meta, 1'b1};

  // The watchdog reaches the window logic as a reset, because a stopped reference clocks nothing.
  // The release follows ref_reset_n, so the count synchroniser is full before the first window.
  assign window_clear_n = en & ~ref_lost;

  always_ff @(posedge ref_clk or negedge window_clear_n)
    if (!window_clear_n) {window_reset_n, window_reset_meta} <= 2'b00;
    else {window_reset_n, window_reset_meta} <= {window_reset_meta, ref_reset_n};

  // FDIV DOMAIN: EDGE COUNT
  logic [CountWidth-1:0] fdiv_gray;

  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) fdiv_gray <= '0;
    else fdiv_gray <= binary_to_gray(gray_to_binary(fdiv_gray) + 1'b1);

  // REF DOMAIN: WATCHDOG COUNT
  logic [2:0] ref_gray;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) ref_gray <= '0;
    else
      case (ref_gray)
        3'b000:  ref_gray <= 3'b001;
        3'b001:  ref_gray <= 3'b011;
        3'b011:  ref_gray <= 3'b010;
        3'b010:  ref_gray <= 3'b110;
        3'b110:  ref_gray <= 3'b111;
        3'b111:  ref_gray <= 3'b101;
        3'b101:  ref_gray <= 3'b100;
        default: ref_gray <= 3'b000;
      endcase

  // FDIV DOMAIN: WATCHDOG
  logic [2:0] ref_gray_meta, ref_gray_sync, ref_gray_last;
  logic [2:0] stale_edges;
  logic watchdog_armed;
  logic ref_changed;

  assign ref_changed = ref_gray_sync != ref_gray_last;

  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) begin
      ref_gray_meta  <= '0;
      ref_gray_sync  <= '0;
      ref_gray_last  <= '0;
      stale_edges    <= '0;
      watchdog_armed <= 1'b0;
      ref_lost       <= 1'b0;
    end else begin
      ref_gray_meta <= ref_gray;
      ref_gray_sync <= ref_gray_meta;
      ref_gray_last <= ref_gray_sync;
      if (ref_changed) begin
        stale_edges    <= '0;
        watchdog_armed <= 1'b1;
        ref_lost       <= 1'b0;
      end else if (watchdog_armed && stale_edges != 3'(StaleLimit)) begin
        stale_edges <= stale_edges + 1'b1;
        if (stale_edges == 3'(StaleLimit - 1)) ref_lost <= 1'b1;
      end
    end

  // REF DOMAIN: WINDOWS
  logic [CountWidth-1:0] fdiv_gray_meta, fdiv_gray_sync;
  logic [CountWidth-1:0] window_start, window_count;
  logic [4:0] window_phase;
  logic primed, last_good, window_good;

  assign window_count = gray_to_binary(fdiv_gray_sync) - window_start;
  assign window_good = window_count >= CountWidth'(WindowCycles - 1)
                    && window_count <= CountWidth'(WindowCycles + 1);

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      fdiv_gray_meta <= '0;
      fdiv_gray_sync <= '0;
    end else begin
      fdiv_gray_meta <= fdiv_gray;
      fdiv_gray_sync <= fdiv_gray_meta;
    end

  always_ff @(posedge ref_clk or negedge window_reset_n)
    if (!window_reset_n) begin
      window_start <= '0;
      window_phase <= '0;
      primed       <= 1'b0;
      last_good    <= 1'b0;
      lock         <= 1'b0;
    end else if (!primed) begin
      window_start <= gray_to_binary(fdiv_gray_sync);
      primed       <= 1'b1;
    end else begin
      window_phase <= window_phase + 1'b1;
      if (window_phase == 5'(WindowCycles - 1)) begin
        window_start <= gray_to_binary(fdiv_gray_sync);
        last_good    <= window_good;
        lock         <= window_good && last_good;
      end
    end

endmodule
