`timescale 1ns/1ps

module eisfir_seq_record;

  localparam real CLOCK_PERIOD = 200.0;
  localparam real FIRST_EDGE = 100.0;
  localparam real INPUT_DELAY = 1.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cont = 1'b0;

  logic       sample;
  logic [1:0] sample_id;
  logic       awake;
  logic [7:0] code_a, code_b;
  logic [1:0] int_a, int_b, rd_a, rd_b, rst_a, rst_b;
  logic       orst, pd;

  eisfir_seq dut (.*);

  // same order as the d_cosim output nodes, most significant bit first
  wire [33:0] outputs = {sample, sample_id, awake, code_a, code_b,
                         int_a, int_b, rd_a, rd_b, rst_a, rst_b, orst, pd};

  real   reset_release, enable_rise, enable_fall, stop;
  int    cont_level;
  string path;
  int    file;

  initial begin
    if (!$value$plusargs("out=%s", path)) path = "eisfir_seq.rec";
    if (!$value$plusargs("rst_release=%f", reset_release)) reset_release = 300.0;
    if (!$value$plusargs("en_rise=%f", enable_rise)) enable_rise = -1.0;
    if (!$value$plusargs("en_fall=%f", enable_fall)) enable_fall = -1.0;
    if (!$value$plusargs("cont=%d", cont_level)) cont_level = 1;
    if (!$value$plusargs("stop=%f", stop)) begin
      $display("eisfir_seq_record: +stop=NS is required");
      $fatal(1);
    end

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("eisfir_seq_record: cannot write %s", path);
      $fatal(1);
    end
    $fwrite(file, "eisfir_seq recording\n");
    $fwrite(file, "schedule rst_release=%.3f en_rise=%.3f en_fall=%.3f cont=%0d stop=%.3f\n",
            reset_release, enable_rise, enable_fall, cont_level, stop);
    $fwrite(file, "nodes sample sid1 sid0 awake");
    for (int bit_index = 7; bit_index >= 0; bit_index--) $fwrite(file, " ca%0d", bit_index);
    for (int bit_index = 7; bit_index >= 0; bit_index--) $fwrite(file, " cb%0d", bit_index);
    $fwrite(file, " inta1 inta0 intb1 intb0 rda1 rda0 rdb1 rdb0");
    $fwrite(file, " rsta1 rsta0 rstb1 rstb0 orst pd\n");
    cont = cont_level != 0;

    // The clock's mid-point is at each edge time and the schedule's sources reach
    // theirs 1 ns after the given time, so an input given on a clock edge misses it.
    // rst_n starts low without an edge, as in ngspice, so the reset takes hold at the
    // first clock and the outputs are unknown until then.
    fork
      begin
        #(FIRST_EDGE);
        forever begin
          clk = 1'b1;
          #(CLOCK_PERIOD / 2) clk = 1'b0;
          #(CLOCK_PERIOD / 2);
        end
      end

      #(reset_release + INPUT_DELAY) rst_n = 1'b1;

      if (enable_rise >= 0) begin
        #(enable_rise + INPUT_DELAY) en = 1'b1;
        if (enable_fall > enable_rise) #(enable_fall - enable_rise) en = 1'b0;
      end

      begin
        #(stop);
        $fwrite(file, "end %.3f\n", $realtime);
        $fclose(file);
        $finish;
      end
    join
  end

  // recording
  always @(outputs) begin
    if ($isunknown(outputs)) begin
      $display("eisfir_seq_record: unknown output at %.3f ns: %b", $realtime, outputs);
      $fatal(1);
    end
    $fwrite(file, "%.3f %b\n", $realtime, outputs);
  end

endmodule
