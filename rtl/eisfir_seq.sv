`timescale 1ns/1ps

module eisfir_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cont,
  output logic       sample,
  output logic [1:0] sample_id,
  output logic       awake,
  output logic [7:0] code_a,
  output logic [7:0] code_b,
  output logic [1:0] int_a,
  output logic [1:0] int_b,
  output logic [1:0] rd_a,
  output logic [1:0] rd_b,
  output logic [1:0] rst_a,
  output logic [1:0] rst_b,
  output logic       orst,
  output logic       pd
);

  `include "eisfir_window.svh"

  localparam int FRAME = 2 * WINDOW_LENGTH;
  localparam int PATH_B_DELAY = WINDOW_LENGTH / 2;
  localparam int WAKE_CLOCKS = 50;
  localparam int WAKE_RESET_CLOCKS = 4;
  localparam int BURST = 16;
  localparam int PERIOD = 5000;

  typedef enum logic [1:0] {OFF, WAKE, RUN, SLEEP} state_t;

  // per-path schedule on the path's own frame clock (bank 0 integrates from 0 to 99)
  function automatic logic [1:0] bank_bits(input logic bank);
    bank_bits = bank ? 2'b10 : 2'b01;
  endfunction

  function automatic logic [7:0] path_b_clock(input logic [7:0] frame_clock);
    path_b_clock = frame_clock >= PATH_B_DELAY ? frame_clock - 8'(PATH_B_DELAY)
                                               : frame_clock + 8'(FRAME - PATH_B_DELAY);
  endfunction

  function automatic logic second_half(input logic [7:0] local_clock);
    second_half = local_clock >= WINDOW_LENGTH;
  endfunction

  function automatic logic [6:0] window_index(input logic [7:0] local_clock);
    window_index = second_half(local_clock) ? 7'(local_clock - WINDOW_LENGTH) : 7'(local_clock);
  endfunction

  function automatic logic in_span(input logic [6:0] index, input int first, input int last);
    in_span = index >= first && index <= last;
  endfunction

  function automatic logic [1:0] read_bits(input logic [7:0] local_clock);
    read_bits = in_span(window_index(local_clock), 2, 5) ? bank_bits(!second_half(local_clock)) : 2'b00;
  endfunction

  function automatic logic [1:0] reset_bits(input logic [7:0] local_clock);
    reset_bits = in_span(window_index(local_clock), 6, 9) ? bank_bits(!second_half(local_clock)) : 2'b00;
  endfunction

  // input synchronisers
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic [1:0] cont_sync;
  logic       reset_n;
  logic       enable;
  logic       continuous;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], en};

  assign enable = enable_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cont_sync <= 2'b00;
    else          cont_sync <= {cont_sync[0], cont};

  assign continuous = cont_sync[1];

  // state, frame clock, burst and wake period
  state_t      state, state_next;
  logic [7:0]  count, count_next;
  logic        first_frame, first_frame_next;
  logic [4:0]  strobes, strobes_next;
  logic [12:0] period, period_next;
  logic        burst_done;
  logic        read_cleared;

  assign burst_done = !continuous && strobes >= BURST;

  // last clock of a bank reset on either path
  assign read_cleared = window_index(count) == 9 || window_index(path_b_clock(count)) == 9;

  always_comb begin
    state_next = state;
    count_next = count + 8'd1;
    first_frame_next = first_frame;
    period_next = period == PERIOD - 1 ? 13'd0 : period + 13'd1;

    case (state)
      OFF: begin
        count_next = 8'd0;
        if (enable) state_next = WAKE;
      end
      WAKE:
        if (count == WAKE_CLOCKS - 1) begin
          state_next = RUN;
          count_next = 8'd0;
          first_frame_next = 1'b1;
        end
      RUN: begin
        if (count == FRAME - 1) begin
          count_next = 8'd0;
          first_frame_next = 1'b0;
        end
        if (burst_done && read_cleared) begin
          state_next = SLEEP;
          count_next = 8'd0;
          first_frame_next = 1'b0;
        end
      end
      SLEEP: begin
        count_next = 8'd0;
        if (period == PERIOD - 1) state_next = WAKE;
      end
    endcase

    // A strobe clock runs on for one more clock, so the read and sample_id outlast the
    // strobe's falling edge, where the adc samples.
    if (!enable && !(state == RUN && sample)) begin
      state_next = OFF;
      count_next = 8'd0;
      first_frame_next = 1'b0;
    end

    // The period restarts with each wake and otherwise wraps, so a run that cont = 1 holds past
    // a period sleeps until the next wake of the same 1 ms grid.
    if (state_next == WAKE && state != WAKE) period_next = 13'd0;
  end

  // outputs of the next clock
  // Every output is decoded from the next state and registered, so it is high exactly
  // in the clock of its event and never glitches.
  logic [7:0] local_a, local_b;
  logic       sample_next;
  logic [1:0] sample_id_next;
  logic       awake_next;
  logic [7:0] code_a_next, code_b_next;
  logic [1:0] int_a_next, int_b_next;
  logic [1:0] rd_a_next, rd_b_next;
  logic [1:0] rst_a_next, rst_b_next;
  logic       orst_next;
  logic       pd_next;

  always_comb begin
    local_a = count_next;
    local_b = path_b_clock(count_next);

    sample_next = 1'b0;
    sample_id_next = sample_id;
    awake_next = 1'b1;
    code_a_next = 8'd0;
    code_b_next = 8'd0;
    int_a_next = 2'b00;
    int_b_next = 2'b00;
    rd_a_next = 2'b00;
    rd_b_next = 2'b00;
    rst_a_next = 2'b00;
    rst_b_next = 2'b00;
    orst_next = 1'b0;
    pd_next = 1'b0;

    case (state_next)
      WAKE:
        if (count_next < WAKE_RESET_CLOCKS) begin
          rst_a_next = 2'b11;
          rst_b_next = 2'b11;
          orst_next = 1'b1;
        end else begin
          int_a_next = 2'b10;
          int_b_next = 2'b10;
        end

      RUN: begin
        code_a_next = window_code(window_index(local_a));
        code_b_next = window_code(window_index(local_b));
        int_a_next = bank_bits(second_half(local_a));
        int_b_next = bank_bits(second_half(local_b));
        rd_a_next = read_bits(local_a);
        rd_b_next = read_bits(local_b);
        rst_a_next = reset_bits(local_a);
        rst_b_next = reset_bits(local_b);
        orst_next = window_index(local_a) == 1 || window_index(local_b) == 1;

        // sample_id changes as a read begins and holds until the next one
        if (window_index(local_a) == 2) sample_id_next = {1'b0, !second_half(local_a)};
        if (window_index(local_b) == 2) sample_id_next = {1'b1, !second_half(local_b)};

        // the first frame's strobes at n = 4 and 54 read banks without a whole window
        if (window_index(local_a) == 4 && !(first_frame_next && !second_half(local_a)))
          sample_next = 1'b1;
        if (window_index(local_b) == 4 && !(first_frame_next && !second_half(local_b)))
          sample_next = 1'b1;
      end

      default: begin
        sample_id_next = 2'b00;
        awake_next = 1'b0;
        pd_next = 1'b1;
      end
    endcase

    strobes_next = strobes;
    if (state_next == WAKE) strobes_next = 5'd0;
    else if (sample_next && strobes < BURST) strobes_next = strobes + 5'd1;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= 8'd0;
      first_frame <= 1'b0;
      strobes <= 5'd0;
      period <= 13'd0;
      sample <= 1'b0;
      sample_id <= 2'b00;
      awake <= 1'b0;
      code_a <= 8'd0;
      code_b <= 8'd0;
      int_a <= 2'b00;
      int_b <= 2'b00;
      rd_a <= 2'b00;
      rd_b <= 2'b00;
      rst_a <= 2'b00;
      rst_b <= 2'b00;
      orst <= 1'b0;
      pd <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      first_frame <= first_frame_next;
      strobes <= strobes_next;
      period <= period_next;
      sample <= sample_next;
      sample_id <= sample_id_next;
      awake <= awake_next;
      code_a <= code_a_next;
      code_b <= code_b_next;
      int_a <= int_a_next;
      int_b <= int_b_next;
      rd_a <= rd_a_next;
      rd_b <= rd_b_next;
      rst_a <= rst_a_next;
      rst_b <= rst_b_next;
      orst <= orst_next;
      pd <= pd_next;
    end

endmodule
