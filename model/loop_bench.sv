// Drives the loop model with an 8 MHz reference and enable, and logs every edge.
`timescale 1ns / 1fs

module loop_bench;
  real enable_ns, ref_first_ns, stop_ns;
  real en_low_ns = -1.0, en_low_length_ns = -1.0;  // one en-low pulse, when both are given
  string edges_path;
  int edges;

  logic en = 1'b0;
  logic ref_clk = 1'b0;
  logic clk, fdiv;

  pll_loop dut (.en(en), .ref_clk(ref_clk), .clk(clk), .fdiv(fdiv));

  initial begin
    if (!$value$plusargs("enable_ns=%f", enable_ns)) $fatal(1, "loop_bench: no +enable_ns");
    if (!$value$plusargs("ref_first_ns=%f", ref_first_ns)) $fatal(1, "loop_bench: no +ref_first_ns");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "loop_bench: no +stop_ns");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "loop_bench: no +edges=PATH");
    edges = $fopen(edges_path, "w");
    if (edges == 0) $fatal(1, "loop_bench: cannot write %s", edges_path);
    $fwrite(edges, "time_s signal level\n");
    #(stop_ns);
    $fwrite(edges, "%.6e end 0\n", $realtime * 1e-9);
    $fclose(edges);
    $finish;
  end

  // STIMULUS
  initial begin
    #(enable_ns);
    en = 1'b1;
    if ($value$plusargs("en_low_ns=%f", en_low_ns)) begin
      if (!$value$plusargs("en_low_length_ns=%f", en_low_length_ns)) $fatal(1, "loop_bench: +en_low_ns without +en_low_length_ns");
      if (!(en_low_ns > enable_ns && en_low_length_ns > 0)) $fatal(1, "loop_bench: the en-low pulse must follow enable");
      #(en_low_ns - enable_ns) en = 1'b0;
      #(en_low_length_ns) en = 1'b1;
    end
  end

  initial begin
    #(ref_first_ns);
    forever begin
      ref_clk = 1'b1;
      #62.5 ref_clk = 1'b0;
      #62.5;
    end
  end

  // EDGES
  always @(en) $fwrite(edges, "%.6e en %0d\n", $realtime * 1e-9, en);
  always @(ref_clk) $fwrite(edges, "%.6e ref %0d\n", $realtime * 1e-9, ref_clk);
  always @(clk) $fwrite(edges, "%.6e clk %0d\n", $realtime * 1e-9, clk);
  always @(fdiv) $fwrite(edges, "%.6e fdiv %0d\n", $realtime * 1e-9, fdiv);
  always @(dut.up) $fwrite(edges, "%.6e up %0d\n", $realtime * 1e-9, dut.up);
  always @(dut.dn) $fwrite(edges, "%.6e dn %0d\n", $realtime * 1e-9, dut.dn);
  always #10 $fwrite(edges, "%.6e vctrl %.6f\n", $realtime * 1e-9, dut.vctrl);
endmodule
