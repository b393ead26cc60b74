// Block parameters of the loop model, read at time zero from a file that the model bench writes.
`timescale 1ns / 1fs

package loop_parameters;

  localparam int MAX_POINTS = 256;

  // FILTER
  real r1_ohm = 0.0;
  real c1_f = 0.0;
  real c2_f = 0.0;

  // PFD
  real reset_delay_s = -1.0;

  // START FROM EN AND DISCHARGE AT EN LOW
  real vco_start_delay_s = -1.0;  // en rising to the ring's first clk edge
  real divider_first_edges = 0.0;  // clk edges from en up to the first clocked fdiv edge, 1 to 8
  real divider_early_rise_s = 0.0;  // fdiv rises this long after en as the divider leaves reset, negative for never
  real c1_discharge_s = -1.0;  // time constants of each node at en low, 0 clears at once
  real c2_discharge_s = -1.0;

  // VCO, rising control
  int vco_points = 0;
  real vco_v[0:MAX_POINTS-1];
  real vco_hz[0:MAX_POINTS-1];

  // PUMP, rising control
  int pump_points = 0;
  real pump_v[0:MAX_POINTS-1];
  real pump_source_a[0:MAX_POINTS-1];
  real pump_sink_a[0:MAX_POINTS-1];

  // START STATE
  // first_fdiv_edge_s = 0 starts from a discharged filter at enable, with the ring's measured
  // start delay and the divider's measured start count at every rise of en. Otherwise both filter
  // nodes start at start_vctrl_v with the loop enabled, and the VCO and divider start so that fdiv
  // first rises at first_fdiv_edge_s.
  real start_vctrl_v = 0.0;
  real first_fdiv_edge_s = 0.0;
  real start_phase = 0.5;  // cycles; clk rises as the phase wraps
  int start_count = 0;

  bit loaded = 0;
  bit [10:0] scalars_seen = 11'b0;

  // TABLE LOOK-UP
  // Straight lines between points, and the end segments' slopes beyond the table
  function real vco_frequency(real vctrl);
    int index;
    real frequency;
    index = 0;
    while (index < vco_points - 2 && vctrl > vco_v[index + 1]) index++;
    frequency = vco_hz[index] + (vctrl - vco_v[index]) * (vco_hz[index + 1] - vco_hz[index]) / (vco_v[index + 1] - vco_v[index]);
    return frequency > 1e6 ? frequency : 1e6;
  endfunction

  function real pump_line(real vctrl, bit sink);
    int index;
    real low, high;
    index = 0;
    while (index < pump_points - 2 && vctrl > pump_v[index + 1]) index++;
    if (vctrl <= pump_v[0]) index = 0;
    low = sink ? pump_sink_a[index] : pump_source_a[index];
    high = sink ? pump_sink_a[index + 1] : pump_source_a[index + 1];
    // The pump delivers no current outside its sweep, so the ends are held, not extended
    if (vctrl <= pump_v[0]) return low;
    if (vctrl >= pump_v[pump_points - 1]) return high;
    return low + (vctrl - pump_v[index]) * (high - low) / (pump_v[index + 1] - pump_v[index]);
  endfunction

  function automatic real pump_source(real vctrl);
    return pump_line(vctrl, 1'b0);
  endfunction

  function automatic real pump_sink(real vctrl);
    return pump_line(vctrl, 1'b1);
  endfunction

  // FILE
  function automatic void fail(string path, int number, string line, string reason);
    $fatal(1, "%s:%0d: %s (%s)", path, number, reason, line);
  endfunction

  function automatic real to_real(string path, int number, string line, string word);
    real value;
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1) fail(path, number, line, {"'", word, "' is not a number"});
    return value;
  endfunction

  function automatic real scalar(string path, int number, string line, string key, int fields, real value, int slot);
    if (fields != 2) fail(path, number, line, {"expected '", key, " NUMBER'"});
    if (scalars_seen[slot]) fail(path, number, line, {key, " given twice"});
    scalars_seen[slot] = 1'b1;
    return value;
  endfunction

  function automatic void load(string path);
    int file, number, fields;
    string line, key, word1, word2, word3, extra;
    real first, second, third;
    int earlier;
    real frequency, first_rise_s;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the model parameter file", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      key = "";
      fields = $sscanf(line, "%s %s %s %s %s", key, word1, word2, word3, extra);
      if (fields <= 0 || key == "" || key.substr(0, 0) == "#") continue;
      if (fields >= 2) first = to_real(path, number, line, word1);
      if (fields >= 3) second = to_real(path, number, line, word2);
      if (fields >= 4) third = to_real(path, number, line, word3);
      if (key == "r1_ohm") r1_ohm = scalar(path, number, line, key, fields, first, 0);
      else if (key == "c1_f") c1_f = scalar(path, number, line, key, fields, first, 1);
      else if (key == "c2_f") c2_f = scalar(path, number, line, key, fields, first, 2);
      else if (key == "reset_delay_s") reset_delay_s = scalar(path, number, line, key, fields, first, 3);
      else if (key == "start_vctrl_v") start_vctrl_v = scalar(path, number, line, key, fields, first, 4);
      else if (key == "first_fdiv_edge_s") first_fdiv_edge_s = scalar(path, number, line, key, fields, first, 5);
      else if (key == "vco_start_delay_s") vco_start_delay_s = scalar(path, number, line, key, fields, first, 6);
      else if (key == "divider_first_edges") divider_first_edges = scalar(path, number, line, key, fields, first, 7);
      else if (key == "c1_discharge_s") c1_discharge_s = scalar(path, number, line, key, fields, first, 8);
      else if (key == "c2_discharge_s") c2_discharge_s = scalar(path, number, line, key, fields, first, 9);
      else if (key == "divider_early_rise_s") divider_early_rise_s = scalar(path, number, line, key, fields, first, 10);
      else if (key == "vco") begin
        if (fields != 3) fail(path, number, line, "expected 'vco VOLTS HERTZ'");
        if (vco_points == MAX_POINTS) fail(path, number, line, "too many VCO points");
        if (vco_points > 0 && first <= vco_v[vco_points - 1]) fail(path, number, line, "VCO control must rise");
        if (second <= 0) fail(path, number, line, "VCO frequency must be positive");
        vco_v[vco_points] = first;
        vco_hz[vco_points] = second;
        vco_points++;
      end
      else if (key == "pump") begin
        if (fields != 4) fail(path, number, line, "expected 'pump VOLTS SOURCE_A SINK_A'");
        if (pump_points == MAX_POINTS) fail(path, number, line, "too many pump points");
        if (pump_points > 0 && first <= pump_v[pump_points - 1]) fail(path, number, line, "pump control must rise");
        if (second < 0 || third < 0) fail(path, number, line, "pump currents are magnitudes, never negative");
        pump_v[pump_points] = first;
        pump_source_a[pump_points] = second;
        pump_sink_a[pump_points] = third;
        pump_points++;
      end
      else fail(path, number, line, {"unknown key '", key, "'"});
    end
    $fclose(file);

    // CHECKS
    if (scalars_seen != 11'h7ff)
      $fatal(1, "%s: needs r1_ohm c1_f c2_f reset_delay_s start_vctrl_v first_fdiv_edge_s vco_start_delay_s divider_first_edges c1_discharge_s c2_discharge_s divider_early_rise_s, has %b of them",
             path, scalars_seen);
    if (!(r1_ohm > 0 && c1_f > 0 && c2_f > 0)) $fatal(1, "%s: R1, C1 and C2 must be positive", path);
    if (!(reset_delay_s > 0 && reset_delay_s < 10e-9)) $fatal(1, "%s: reset delay %g s is not a PFD's", path, reset_delay_s);
    if (vco_points < 2 || pump_points < 2) $fatal(1, "%s: %0d VCO and %0d pump points, two or more each", path, vco_points, pump_points);
    if (first_fdiv_edge_s < 0) $fatal(1, "%s: first_fdiv_edge_s is negative", path);
    if (!(vco_start_delay_s >= 0 && vco_start_delay_s < 1e-6)) $fatal(1, "%s: VCO start delay %g s is not a ring's", path, vco_start_delay_s);
    if (!(divider_first_edges >= 1 && divider_first_edges <= 8 && divider_first_edges == $floor(divider_first_edges)))
      $fatal(1, "%s: divider_first_edges %g is not a whole number from 1 to 8", path, divider_first_edges);
    if (!(c1_discharge_s >= 0 && c2_discharge_s >= 0)) $fatal(1, "%s: a discharge time constant is negative", path);
    if (divider_early_rise_s >= 0 && divider_first_edges < 5)
      $fatal(1, "%s: a divider that leaves reset high needs 5 to 8 clk edges to its next fdiv edge", path);

    // START STATE
    // fdiv rises on the clk edge that takes the count from 3 to 4. Counting back from the first
    // fdiv edge at the start frequency (the filter holds still until the first ref edge) gives
    // the number of earlier clk edges, hence the count and the phase at time zero.
    if (first_fdiv_edge_s > 0) begin
      frequency = vco_frequency(start_vctrl_v);
      earlier = $rtoi($ceil(first_fdiv_edge_s * frequency)) - 1;
      first_rise_s = first_fdiv_edge_s - earlier / frequency;
      start_phase = 1.0 - first_rise_s * frequency;
      start_count = ((3 - earlier) % 8 + 8) % 8;
    end
    else start_count = ((4 - $rtoi(divider_first_edges)) % 8 + 8) % 8;
    loaded = 1;
  endfunction

endpackage
