`timescale 1ns/1ps

module reset_tb;

  localparam real CLOCK_PERIOD = 200.0;
  localparam int OUTPUTS = 34;
  localparam int RUN_CLOCKS = 1200;

  // no initial values: every input and register starts unknown
  logic clk;
  logic rst_n;
  logic en;
  logic cont;

  // a second sequencer sees rst_n low from the start without an edge, as the decks drive it
  logic rst_n_level = 1'b0;

  logic       sample [0:1];
  logic [1:0] sample_id [0:1];
  logic       awake [0:1];
  logic [7:0] code_a [0:1], code_b [0:1];
  logic [1:0] int_a [0:1], int_b [0:1], rd_a [0:1], rd_b [0:1], rst_a [0:1], rst_b [0:1];
  logic       orst [0:1], pd [0:1];

  eisfir_seq edge_reset (
    .clk, .rst_n, .en, .cont,
    .sample(sample[0]), .sample_id(sample_id[0]), .awake(awake[0]), .code_a(code_a[0]), .code_b(code_b[0]),
    .int_a(int_a[0]), .int_b(int_b[0]), .rd_a(rd_a[0]), .rd_b(rd_b[0]), .rst_a(rst_a[0]), .rst_b(rst_b[0]),
    .orst(orst[0]), .pd(pd[0]));

  eisfir_seq level_reset (
    .clk, .rst_n(rst_n_level), .en, .cont,
    .sample(sample[1]), .sample_id(sample_id[1]), .awake(awake[1]), .code_a(code_a[1]), .code_b(code_b[1]),
    .int_a(int_a[1]), .int_b(int_b[1]), .rd_a(rd_a[1]), .rd_b(rd_b[1]), .rst_a(rst_a[1]), .rst_b(rst_b[1]),
    .orst(orst[1]), .pd(pd[1]));

  function automatic logic [OUTPUTS-1:0] outputs(input int unit);
    return {sample[unit], sample_id[unit], awake[unit], code_a[unit], code_b[unit], int_a[unit], int_b[unit],
            rd_a[unit], rd_b[unit], rst_a[unit], rst_b[unit], orst[unit], pd[unit]};
  endfunction

  function automatic string bit_name(input int index);
    string names [0:OUTPUTS-1];
    names = '{"pd", "orst", "rst_b[0]", "rst_b[1]", "rst_a[0]", "rst_a[1]", "rd_b[0]", "rd_b[1]",
              "rd_a[0]", "rd_a[1]", "int_b[0]", "int_b[1]", "int_a[0]", "int_a[1]",
              "code_b[0]", "code_b[1]", "code_b[2]", "code_b[3]", "code_b[4]", "code_b[5]", "code_b[6]", "code_b[7]",
              "code_a[0]", "code_a[1]", "code_a[2]", "code_a[3]", "code_a[4]", "code_a[5]", "code_a[6]", "code_a[7]",
              "awake", "sample_id[0]", "sample_id[1]", "sample"};
    return names[index];
  endfunction

  // every output bit found unknown at least once, per sequencer
  bit unknown [0:1][0:OUTPUTS-1];
  int looks = 0;

  task automatic look(input int unit, input string moment);
    logic [OUTPUTS-1:0] value;
    string sequencer;
    sequencer = "edge";
    if (unit == 1) sequencer = "level";
    value = outputs(unit);
    looks++;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(value[index]) && !unknown[unit][index]) begin
        unknown[unit][index] = 1;
        $display("unknown %s of the %s sequencer %s", bit_name(index), sequencer, moment);
      end
  endtask

  task automatic look_both(input string moment);
    look(0, moment);
    look(1, moment);
  endtask

  task automatic clocks(input int count, input string moment);
    repeat (count) begin
      @(posedge clk);
      #(CLOCK_PERIOD / 2);
      look_both(moment);
    end
  endtask

  initial begin
    int total;

    // unknown state with the clock stopped, then reset asserted without a clock
    #50 rst_n = 1'b0;
    #1 look(0, "with rst_n asserted and no clock edge");

    // clock starts; en and cont stay unknown while reset is held
    #49 clk = 1'b0;
    fork
      forever begin
        #(CLOCK_PERIOD / 2) clk = 1'b1;
        #(CLOCK_PERIOD / 2) clk = 1'b0;
      end
    join_none
    clocks(4, "while rst_n is held");

    // release with defined inputs, through the synchronisers and OFF
    en = 1'b0;
    cont = 1'b0;
    #(CLOCK_PERIOD / 4);
    rst_n = 1'b1;
    rst_n_level = 1'b1;
    clocks(8, "after the reset releases, en low");

    // wake, run and a burst's sleep
    en = 1'b1;
    clocks(RUN_CLOCKS, "after en rises");
    cont = 1'b1;
    clocks(RUN_CLOCKS, "after cont rises");

    // reset asserted again while running
    rst_n = 1'b0;
    rst_n_level = 1'b0;
    #1 look_both("with rst_n asserted while running");
    clocks(3, "while rst_n is held again");

    total = 0;
    for (int unit = 0; unit < 2; unit++)
      for (int index = 0; index < OUTPUTS; index++) total += unknown[unit][index];
    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
