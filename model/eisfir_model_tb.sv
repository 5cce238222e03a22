`timescale 1ns/1ps

module eisfir_model_tb;

  parameter int LANES = 1;
  parameter int TONES = 1;
  parameter real STEP = 2.5;

  localparam real CLOCK_PERIOD = 200.0;
  localparam real FIRST_EDGE = 100.0;
  localparam real VCM = 0.6;
  localparam real FULL_SCALE = 0.125;
  localparam real SOURCE_RESISTANCE = 100e3;
  localparam real TWO_PI = 6.283185307179586;
  localparam int WINDOWS = 3 + 2 * TONES;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cont = 1'b1;

  logic       sample;
  logic [1:0] sample_id;
  logic       awake;
  logic [7:0] code_a, code_b;
  logic [1:0] int_a, int_b, rd_a, rd_b, rst_a, rst_b;
  logic       orst, pd;

  eisfir_seq sequencer (.*);

  // tones of each lane, in the order they are played
  real frequency [0:LANES-1][0:TONES-1];
  real emf [0:LANES-1];
  real out [0:LANES-1];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    eisfir_model #(.STEP(STEP)) model (
      .emf(emf[lane]), .source_resistance(SOURCE_RESISTANCE), .vcm(VCM), .out(out[lane]),
      .code_a, .code_b, .int_a, .int_b, .rd_a, .rd_b, .rst_a, .rst_b, .orst, .pd);
  end

  // path A's windows: two at zero input, each tone in sine then cosine phase, one more at zero
  int  window = -1;
  real window_start;
  logic [1:0] last_int = 2'b00;

  always @(int_a) begin
    if ((int_a == 2'b01 && last_int == 2'b10) || (int_a == 2'b10 && last_int == 2'b01)) begin
      window++;
      window_start = $realtime;
    end
    last_int = int_a;
  end

  // each tone turns as a phasor, restarted at its window's opening edge
  real sine [0:LANES-1];
  real cosine [0:LANES-1];
  real turn_sine [0:LANES-1];
  real turn_cosine [0:LANES-1];
  real amplitude [0:LANES-1];
  int  playing = -1;

  task automatic restart();
    int slot;
    real turn, start, boost;
    slot = (window - 2) / 2;
    for (int lane = 0; lane < LANES; lane++) begin
      turn = TWO_PI * frequency[lane][slot] * STEP * 1e-9;
      start = TWO_PI * frequency[lane][slot] * ($realtime + STEP / 2 - window_start) * 1e-9;
      turn_sine[lane] = $sin(turn);
      turn_cosine[lane] = $cos(turn);
      sine[lane] = $sin(start);
      cosine[lane] = $cos(start);

      // the model joins its samples by straight lines, which passes a tone at sinc^2(turn / 2), so the
      // tone is raised by as much and a coarse step measures the same window
      boost = turn / 2 / $sin(turn / 2);
      amplitude[lane] = FULL_SCALE * boost * boost;
    end
    playing = window;
  endtask

  // the models sample half a step after each update, so each value is the tone at that instant
  initial begin
    real next;
    for (int lane = 0; lane < LANES; lane++) emf[lane] = VCM;
    forever begin
      #(STEP);
      if (window >= 2 && window < WINDOWS - 1) begin
        if (playing != window) restart();
        else
          for (int lane = 0; lane < LANES; lane++) begin
            next = sine[lane] * turn_cosine[lane] + cosine[lane] * turn_sine[lane];
            cosine[lane] = cosine[lane] * turn_cosine[lane] - sine[lane] * turn_sine[lane];
            sine[lane] = next;
          end
        for (int lane = 0; lane < LANES; lane++)
          emf[lane] = VCM + amplitude[lane] * (window % 2 == 0 ? sine[lane] : cosine[lane]);
      end else if (playing != -1) begin
        for (int lane = 0; lane < LANES; lane++) emf[lane] = VCM;
        playing = -1;
      end
    end
  end

  // path A's held samples as the adc takes them, on the strobe's falling edge
  int held = 0;
  bit strobed = 0;

  // only a strobe that was high counts, since the reset takes sample from x to 0
  always @(posedge sample) strobed = 1;

  always @(negedge sample)
    if (strobed && sample_id[1] == 1'b0) begin
      for (int lane = 0; lane < LANES; lane++)
        $display("held %0d %0d %0d %.12e", lane, held, sample_id[0], out[lane] - VCM);
      held++;
      if (held == WINDOWS) $finish;
    end

  string path;
  integer file, count;
  real value;

  initial begin
    if (!$value$plusargs("tones=%s", path)) $fatal(1, "eisfir_model_tb: +tones=FILE is required");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "eisfir_model_tb: cannot read %s", path);
    for (int lane = 0; lane < LANES; lane++)
      for (int slot = 0; slot < TONES; slot++) begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "eisfir_model_tb: %s holds fewer than %0d tones", path, LANES * TONES);
        frequency[lane][slot] = value;
      end
    $fclose(file);
  end

  // clock, reset and enable as the recorded vectors have them
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  initial begin
    #301 rst_n = 1'b1;
    #200 en = 1'b1;
    #(CLOCK_PERIOD * (60 + 100 * (WINDOWS + 2)));
    $fatal(1, "eisfir_model_tb: path A gave %0d of %0d samples", held, WINDOWS);
  end

endmodule
