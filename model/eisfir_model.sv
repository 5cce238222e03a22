`timescale 1ns/1ps

module eisfir_model #(
  parameter real STEP = 2.5,
  parameter int HISTORY = 2048
) (
  input  real        emf,
  input  real        source_resistance,
  input  real        vcm,
  output real        out,
  input  logic [7:0] code_a,
  input  logic [7:0] code_b,
  input  logic [1:0] int_a,
  input  logic [1:0] int_b,
  input  logic [1:0] rd_a,
  input  logic [1:0] rd_b,
  input  logic [1:0] rst_a,
  input  logic [1:0] rst_b,
  input  logic       orst,
  input  logic       pd
);

  localparam real SEGMENT_LIMIT = 1000.0;
  localparam real HALF_STEP = 0.5e-9 * STEP;

  // parameters per path (0 = a, 1 = b), times in ns
  real gain [0:1][0:7];
  real lag [0:1][0:7];
  real pole [0:1][0:7];
  real r_vg [0:1];
  real c_on [0:1][0:1];
  real g_in [0:1][0:255];
  real compression [0:1][0:255];
  bit  known [0:1][0:255];

  // one step of each leg's pole, legs numbered 8 p + b
  real decay [0:15];
  real carry [0:15];
  real ramp [0:15];

  // vin - vcm, its running integral and the legs' filtered nodes at the sample times, 16 nodes a slot
  real volts [0:HISTORY-1];
  real integral [0:HISTORY-1];
  real filtered [0:16*HISTORY-1];
  int  newest = -1;
  int  slot = HISTORY - 1;
  real first_time;
  real loading;
  bit  readout_active;

  // integration segments and bank charges
  real        charge [0:1][0:1];
  real        segment_start;
  logic [7:0] active_code [0:1];
  logic [1:0] active_int [0:1];
  logic       active_pd;
  bit         edge_pending;
  real        edge_time;

  // parameter file
  integer file;

  function automatic real scalar(input string name, input bit positive);
    string found;
    real value;
    integer count;
    count = $fscanf(file, "%s %f\n", found, value);
    if (count != 2 || found != name)
      $fatal(1, "eisfir_model: parameter %s expected, the file has %s (%0d fields)", name, found, count);
    if (value != value || (positive && !(value > 0.0)) || value < 0.0)
      $fatal(1, "eisfir_model: parameter %s = %g is out of range", name, value);
    return value;
  endfunction

  task automatic read_parameters();
    string path, name;
    real conductance, output_conductance;
    integer count, codes, code;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "eisfir_model: +parameters=FILE is required");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "eisfir_model: cannot read %s", path);
    count = $fscanf(file, "%s %d\n", name, code);
    if (count != 2 || name != "eisfir_model" || code != 2)
      $fatal(1, "eisfir_model: %s is not a parameter file of version 2", path);

    for (int p = 0; p < 2; p++) begin
      string side;
      side = p == 0 ? "a" : "b";
      for (int b = 0; b < 8; b++) begin
        gain[p][b] = scalar($sformatf("gain_%s%0d", side, b), 1);
        lag[p][b] = scalar($sformatf("lag_%s%0d", side, b), 0) * 1e9;
        pole[p][b] = scalar($sformatf("pole_%s%0d", side, b), 0) * 1e9;
        decay[8 * p + b] = pole[p][b] > 0.0 ? $exp(-STEP / pole[p][b]) : 0.0;
        ramp[8 * p + b] = 1.0 - (1.0 - decay[8 * p + b]) * pole[p][b] / STEP;
        carry[8 * p + b] = 1.0 - decay[8 * p + b] - ramp[8 * p + b];
      end
      r_vg[p] = scalar($sformatf("r_vg_%s", side), 0);
      for (int bank = 0; bank < 2; bank++)
        c_on[p][bank] = scalar($sformatf("c_on_%s%0d", side, bank), 1);

      count = $fscanf(file, "%s %d\n", name, codes);
      if (count != 2 || name != $sformatf("codes_%s", side) || codes < 1 || codes > 256)
        $fatal(1, "eisfir_model: codes_%s and their count expected", side);
      for (int c = 0; c < 256; c++) known[p][c] = 0;
      for (int entry = 0; entry < codes; entry++) begin
        count = $fscanf(file, "%d %f %f\n", code, conductance, output_conductance);
        if (count != 3 || code < 0 || code > 255 || !(conductance > 0.0) || output_conductance < 0.0
            || output_conductance != output_conductance)
          $fatal(1, "eisfir_model: code line %0d of path %s is garbled", entry, side);
        g_in[p][code] = conductance;
        compression[p][code] = 1.0 / (1.0 + output_conductance * r_vg[p]);
        known[p][code] = 1;
      end
    end

    count = $fscanf(file, "%s\n", name);
    if (count != 1 || name != "end") $fatal(1, "eisfir_model: %s does not end with end", path);
    $fclose(file);
  endtask

  function automatic real conductance(input int p, input logic [7:0] code);
    if ($isunknown(code)) return g_in[p][0];
    if (!known[p][code]) $fatal(1, "eisfir_model: no parameters for code %0d of path %0d", code, p);
    return g_in[p][code];
  endfunction

  // history slots either side of the time last located
  int here, next;

  // fraction of a step by which time t lies past slot here, negative before the first sample
  function automatic real locate(input real t);
    real position;
    int index;
    position = (t - first_time) / STEP;
    if (position < 0.0) return -1.0;
    index = int'($floor(position));
    if (index >= newest) index = newest - 1;
    if (index < 0 || newest - index >= HISTORY)
      $fatal(1, "eisfir_model: %.3f ns is outside the history", t);
    here = index % HISTORY;
    next = (index + 1) % HISTORY;
    return position - index;
  endfunction

  // integral of vin - vcm from the first sample to time t, vin linear between samples
  function automatic real integral_at(input real t);
    real fraction;
    fraction = locate(t);
    if (fraction < 0.0) return 0.0;
    return integral[here] + STEP * 1e-9 * (fraction * volts[here]
                                          + 0.5 * fraction * fraction * (volts[next] - volts[here]));
  endfunction

  // filtered node of leg b at time t, carried exactly from the slot before with vin linear
  function automatic real filtered_at(input int p, input int b, input real t);
    real fraction, share;
    int leg;
    fraction = locate(t);
    if (fraction < 0.0) return 0.0;
    share = 1.0 - $exp(-fraction * STEP / pole[p][b]);
    leg = 16 * here + 8 * p + b;
    return filtered[leg] + share * (volts[here] - filtered[leg])
           + (fraction - share * pole[p][b] / STEP) * (volts[next] - volts[here]);
  endfunction

  // leg b carries gain times its series node y, which is vin - vcm (x) delayed by the leg's lag and
  // passed through its pole (pole dy/dt = x - y), so the integral of y is that of x less pole times the
  // change of y. Steering only picks the bank.
  task automatic close_segment(input real finish);
    for (int p = 0; p < 2; p++) begin
      logic [7:0] code;
      real current, early, late;
      code = active_code[p];
      if (!active_pd && !$isunknown(code) && code != 0 && !$isunknown(active_int[p]) && active_int[p] != 0) begin
        current = 0.0;
        for (int b = 0; b < 8; b++)
          if (code[b]) begin
            early = segment_start - lag[p][b];
            late = finish - lag[p][b];
            current += gain[p][b] * (integral_at(late) - integral_at(early));
            if (pole[p][b] > 0.0)
              current -= gain[p][b] * pole[p][b] * 1e-9 * (filtered_at(p, b, late) - filtered_at(p, b, early));
          end
        current *= compression[p][code];
        if (active_int[p][0]) charge[p][0] += current;
        else charge[p][1] += current;
      end
    end
    segment_start = finish;
  endtask

  task automatic take_controls();
    active_code[0] = code_a;
    active_code[1] = code_b;
    active_int[0] = int_a;
    active_int[1] = int_b;
    active_pd = pd === 1'b1;
  endtask

  always @(code_a, code_b, int_a, int_b, rd_a, rd_b, rst_a, rst_b, orst, pd) begin
    edge_time = $realtime;
    edge_pending = 1;
    loading = 1.0 / (1.0 + source_resistance * (conductance(0, code_a) + conductance(1, code_b)));
    readout_active = (|{rd_a, rd_b, rst_a, rst_b, orst}) !== 1'b0;
  end

  // one sample every STEP, half a step after the grid on which the controls change
  task automatic sample();
    real now, volts_now, volts_last;
    int last, row, last_row;
    logic [1:0] read [0:1];
    logic [1:0] clear [0:1];
    now = $realtime;
    volts_now = (emf - vcm) * loading;
    newest++;
    last = slot;
    slot = slot == HISTORY - 1 ? 0 : slot + 1;
    if (newest == 0) begin
      first_time = now;
      integral[slot] = 0.0;
      for (int leg = 0; leg < 16; leg++) filtered[16 * slot + leg] = volts_now;
    end else begin
      integral[slot] = integral[last] + HALF_STEP * (volts[last] + volts_now);

      // each pole exactly, the node linear over the step; written out leg by leg, since Icarus runs a
      // loop here at about half the speed, and this is most of the model's time
      volts_last = volts[last];
      row = 16 * slot;
      last_row = 16 * last;
      filtered[row] = decay[0] * filtered[last_row] + carry[0] * volts_last + ramp[0] * volts_now;
      filtered[row + 1] = decay[1] * filtered[last_row + 1] + carry[1] * volts_last + ramp[1] * volts_now;
      filtered[row + 2] = decay[2] * filtered[last_row + 2] + carry[2] * volts_last + ramp[2] * volts_now;
      filtered[row + 3] = decay[3] * filtered[last_row + 3] + carry[3] * volts_last + ramp[3] * volts_now;
      filtered[row + 4] = decay[4] * filtered[last_row + 4] + carry[4] * volts_last + ramp[4] * volts_now;
      filtered[row + 5] = decay[5] * filtered[last_row + 5] + carry[5] * volts_last + ramp[5] * volts_now;
      filtered[row + 6] = decay[6] * filtered[last_row + 6] + carry[6] * volts_last + ramp[6] * volts_now;
      filtered[row + 7] = decay[7] * filtered[last_row + 7] + carry[7] * volts_last + ramp[7] * volts_now;
      filtered[row + 8] = decay[8] * filtered[last_row + 8] + carry[8] * volts_last + ramp[8] * volts_now;
      filtered[row + 9] = decay[9] * filtered[last_row + 9] + carry[9] * volts_last + ramp[9] * volts_now;
      filtered[row + 10] = decay[10] * filtered[last_row + 10] + carry[10] * volts_last + ramp[10] * volts_now;
      filtered[row + 11] = decay[11] * filtered[last_row + 11] + carry[11] * volts_last + ramp[11] * volts_now;
      filtered[row + 12] = decay[12] * filtered[last_row + 12] + carry[12] * volts_last + ramp[12] * volts_now;
      filtered[row + 13] = decay[13] * filtered[last_row + 13] + carry[13] * volts_last + ramp[13] * volts_now;
      filtered[row + 14] = decay[14] * filtered[last_row + 14] + carry[14] * volts_last + ramp[14] * volts_now;
      filtered[row + 15] = decay[15] * filtered[last_row + 15] + carry[15] * volts_last + ramp[15] * volts_now;
    end
    volts[slot] = volts_now;

    if (edge_pending) begin
      close_segment(edge_time);
      take_controls();
      edge_pending = 0;
    end else if (now - segment_start > SEGMENT_LIMIT)
      close_segment(now);

    if (!readout_active) return;
    read[0] = rd_a;
    read[1] = rd_b;
    clear[0] = rst_a;
    clear[1] = rst_b;
    for (int p = 0; p < 2; p++)
      for (int bank = 0; bank < 2; bank++) begin
        if (clear[p][bank] === 1'b1) charge[p][bank] = 0.0;
        if (read[p][bank] === 1'b1) out = vcm + charge[p][bank] / c_on[p][bank];
      end
    if (orst === 1'b1) out = vcm;
  endtask

  initial begin
    read_parameters();
    for (int p = 0; p < 2; p++) begin
      charge[p][0] = 0.0;
      charge[p][1] = 0.0;
      active_code[p] = 8'd0;
      active_int[p] = 2'b00;
    end
    active_pd = 1;
    segment_start = 0.0;
    out = 0.0;
    #(STEP / 2);
    forever begin
      sample();
      #(STEP);
    end
  end

endmodule
