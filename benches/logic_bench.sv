`timescale 1ns/1ps

module logic_bench;

  localparam real CLOCK_PERIOD = 200.0;
  localparam real FIRST_EDGE = 100.0;
  localparam real INPUT_DELAY = 50.0;
  localparam real MODEL_STEP = 100.0;
  localparam real VCM = 0.6;
  localparam real SOURCE_RESISTANCE = 100e3;

  // schedule as the timing tables give it, kept apart from the sequencer's own constants
  localparam int WINDOW = 100;
  localparam int FRAME = 200;
  localparam int PATH_B_DELAY = 50;
  localparam int WAKE_LENGTH = 50;
  localparam int WAKE_RESET_LENGTH = 4;
  localparam int BURST = 16;
  localparam int PERIOD = 5000;
  localparam int OUT_RESET = 1;
  localparam int READ_START = 2;
  localparam int STROBE = 4;
  localparam int READ_END = 5;
  localparam int RESET_START = 6;
  localparam int RESET_END = 9;

  // fields of the output vector, in the order of the recorder
  localparam logic [33:0] PATH_A_BITS = {4'b0000, 8'hff, 8'h00, 2'b11, 2'b00, 2'b11, 2'b00, 2'b11, 2'b00, 2'b00};
  localparam logic [33:0] PATH_B_BITS = {4'b0000, 8'h00, 8'hff, 2'b00, 2'b11, 2'b00, 2'b11, 2'b00, 2'b11, 2'b00};
  localparam logic [33:0] SHARED_BITS = {4'b1111, 16'h0000, 12'h000, 2'b11};
  localparam logic [33:0] RESET_VALUE = 34'b1;
  localparam logic [33:0] EVERY_BIT = '1;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic cont = 1'b1;

  logic       sample;
  logic [1:0] sample_id;
  logic       awake;
  logic [7:0] code_a, code_b;
  logic [1:0] int_a, int_b, rd_a, rd_b, rst_a, rst_b;
  logic       orst, pd;

  eisfir_seq dut (.*);

  wire [33:0] outputs = {sample, sample_id, awake, code_a, code_b,
                         int_a, int_b, rd_a, rd_b, rst_a, rst_b, orst, pd};

  // The model costs about twice the rest of the bench a clock, so it follows the sequencer only in
  // the scenarios that check its held samples and sees a powered-down core otherwise. It is
  // switched only while the sequencer is in OFF, where both look the same.
  bit  model_live = 1;
  real emf = VCM;
  real out;
  wire [33:0] model_controls = model_live ? outputs : RESET_VALUE;

  eisfir_model #(.STEP(MODEL_STEP)) model (
    .emf, .source_resistance(SOURCE_RESISTANCE), .vcm(VCM), .out,
    .code_a(model_controls[29:22]), .code_b(model_controls[21:14]),
    .int_a(model_controls[13:12]), .int_b(model_controls[11:10]),
    .rd_a(model_controls[9:8]), .rd_b(model_controls[7:6]),
    .rst_a(model_controls[5:4]), .rst_b(model_controls[3:2]),
    .orst(model_controls[1]), .pd(model_controls[0]));

  // window table and the model's parameters
  logic [7:0] table_codes [0:WINDOW-1];
  real        window_sum;
  real        unit_resistance;
  real        capacitance [0:1][0:1];

  function automatic real held_value(input real level, input int path, input int bank);
    real loading, current;
    loading = 1.0 / (1.0 + 2.0 * SOURCE_RESISTANCE / unit_resistance);
    current = (level - VCM) * loading / (256.0 * unit_resistance);
    return VCM + window_sum * CLOCK_PERIOD * 1e-9 * current / capacitance[path][bank];
  endfunction

  // check bookkeeping
  int    checks = 0;
  int    failures = 0;
  string scenario = "start";

  bit listing = 0;

  task automatic check(input bit passed, input string name);
    checks++;
    if (listing && passed) $display("pass %s: %s", scenario, name);
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s", scenario, name);
    end
  endtask

  function automatic string fields(input logic [33:0] value);
    return $sformatf("sample %b id %b awake %b code %0d/%0d int %b/%b rd %b/%b rst %b/%b orst %b pd %b",
                     value[33], value[32:31], value[30], value[29:22], value[21:14], value[13:12],
                     value[11:10], value[9:8], value[7:6], value[5:4], value[3:2], value[1], value[0]);
  endfunction

  function automatic bit differs(input logic [33:0] found, input logic [33:0] wanted, input logic [33:0] mask);
    return ((found ^ wanted) & mask) !== 34'b0;
  endfunction

  // reference schedule, stepped on every rising clock edge
  typedef enum int {OFF, WAKE, RUN, SLEEP} phase_t;

  phase_t      phase = OFF;
  bit          known = 0;
  int          clock_number = 0;
  int          phase_clock = 0;
  int          wake_start = 0;
  int          strobes = 0;
  int          last_strobe = -1;
  logic [1:0]  id_held = 2'b00;
  bit          reset_sync [0:1];
  bit          enable_sync [0:1];
  bit          cont_sync [0:1];
  logic [33:0] expected = RESET_VALUE;
  int          path_index [0:1];
  int          path_bank [0:1];
  bit          strobe_valid = 0;
  int          strobe_path = 0;
  int          strobe_bank = 0;

  function automatic int onehot(input int bank);
    return bank == 0 ? 1 : 2;
  endfunction

  task automatic clear_reference();
    phase = OFF;
    id_held = 2'b00;
    strobe_valid = 0;
    for (int stage = 0; stage < 2; stage++) begin
      reset_sync[stage] = 0;
      enable_sync[stage] = 0;
      cont_sync[stage] = 0;
    end
    expected = RESET_VALUE;
  endtask

  task automatic enter_wake();
    phase = WAKE;
    phase_clock = 0;
    wake_start = clock_number;
    strobes = 0;
    last_strobe = -1;
  endtask

  task automatic next_phase(input bit enable, input bit continuous);
    bit strobe_now;
    strobe_now = expected[33] === 1'b1;

    // a strobe clock runs on for one clock, so the read outlasts the strobe's fall
    if (!enable && !(phase == RUN && strobe_now)) begin
      phase = OFF;
      id_held = 2'b00;
      return;
    end

    case (phase)
      OFF: enter_wake();
      WAKE:
        if (phase_clock == WAKE_LENGTH - 1) begin
          phase = RUN;
          phase_clock = 0;
        end else phase_clock++;
      RUN:
        if (!continuous && strobes >= BURST && last_strobe >= 0
            && phase_clock == last_strobe + RESET_END - STROBE) begin
          phase = SLEEP;
          id_held = 2'b00;
        end else phase_clock++;
      SLEEP:
        if ((clock_number - wake_start) % PERIOD == 0) enter_wake();
    endcase
  endtask

  // outputs that the phase and its clock give
  task automatic decode();
    logic [7:0] code [0:1];
    logic [1:0] integrate [0:1], read [0:1], clear [0:1];
    logic strobe, out_reset;
    int shifted;

    strobe = 0;
    out_reset = 0;
    strobe_valid = 0;
    for (int path = 0; path < 2; path++) begin
      code[path] = 0;
      integrate[path] = 0;
      read[path] = 0;
      clear[path] = 0;
      path_index[path] = -1;
      path_bank[path] = 0;
    end

    case (phase)
      OFF, SLEEP: expected = RESET_VALUE;

      WAKE: begin
        for (int path = 0; path < 2; path++)
          if (phase_clock < WAKE_RESET_LENGTH) clear[path] = 2'b11;
          else integrate[path] = onehot(1);
        out_reset = phase_clock < WAKE_RESET_LENGTH;
        expected = {1'b0, id_held, 1'b1, code[0], code[1], integrate[0], integrate[1],
                    read[0], read[1], clear[0], clear[1], out_reset, 1'b0};
      end

      RUN: begin
        for (int path = 0; path < 2; path++) begin
          shifted = phase_clock - path * PATH_B_DELAY;
          shifted = ((shifted % FRAME) + FRAME) % FRAME;
          path_index[path] = shifted % WINDOW;
          path_bank[path] = shifted / WINDOW;
          code[path] = table_codes[path_index[path]];
          integrate[path] = onehot(path_bank[path]);
          if (path_index[path] >= READ_START && path_index[path] <= READ_END)
            read[path] = onehot(1 - path_bank[path]);
          if (path_index[path] >= RESET_START && path_index[path] <= RESET_END)
            clear[path] = onehot(1 - path_bank[path]);
          if (path_index[path] == OUT_RESET) out_reset = 1;
          if (path_index[path] == READ_START) id_held = {path == 1, path_bank[path] == 0};

          // a strobe counts only if its whole window ran after this path's first swap
          if (path_index[path] == STROBE && phase_clock - WINDOW - STROBE >= path * PATH_B_DELAY) begin
            strobe = 1;
            strobe_valid = 1;
            strobe_path = path;
            strobe_bank = 1 - path_bank[path];
            strobes++;
            last_strobe = phase_clock;
          end
        end
        expected = {strobe, id_held, 1'b1, code[0], code[1], integrate[0], integrate[1],
                    read[0], read[1], clear[0], clear[1], out_reset, 1'b0};
      end
    endcase
  endtask

  always @(negedge rst_n) begin
    clear_reference();
    known = 1;
  end

  always @(posedge clk) begin
    bit released, enable, continuous;
    clock_number++;
    if (known) begin
      released = reset_sync[1];
      enable = enable_sync[1];
      continuous = cont_sync[1];
      if (released) begin
        enable_sync[1] = enable_sync[0];
        enable_sync[0] = en;
        cont_sync[1] = cont_sync[0];
        cont_sync[0] = cont;
        next_phase(enable, continuous);
      end else phase = OFF;
      if (rst_n === 1'b1) begin
        reset_sync[1] = reset_sync[0];
        reset_sync[0] = 1;
      end
      decode();
    end
  end

  // comparison in the middle of every clock
  int          differing = 0;
  int          compared = 0;
  int          state_clocks [0:3];
  int          state_errors [0:3];
  int          window_errors [0:1][0:1];
  bit          window_open [0:1][0:1];
  int          window_first [0:1][0:1];
  logic [33:0] last_found = RESET_VALUE;
  bit          reset_between = 0;
  bit          held_due = 0;
  int          held_path, held_bank;
  real         held_level;

  // events seen on the outputs themselves
  int          wake_clocks [$];
  int          sleep_clocks [$];
  int          burst_strobes [$];
  int          strobe_count = 0;
  int          seen_strobe_clock = 0;
  logic [1:0]  seen_strobe_id = 2'b00;
  logic [33:0] before_sleep [$];
  int          sleep_gaps [$];
  logic [1:0]  sleep_ids [$];

  always @(negedge rst_n) reset_between = 1;

  task automatic close_windows();
    for (int path = 0; path < 2; path++)
      for (int bank = 0; bank < 2; bank++) window_open[path][bank] = 0;
  endtask

  always @(negedge clk) if (known) compare();

  task automatic compare();
    logic [33:0] found, wanted, mask;
    int phase_number;
    found = outputs;
    wanted = expected;
    phase_number = int'(phase);
    compared++;

    if (differs(found, wanted, EVERY_BIT)) begin
      differing++;
      if (differing <= 3)
        $display("  %s, clock %0d, %0s clock %0d: expected %s, found %s", scenario, clock_number,
                 phase.name(), phase_clock, fields(wanted), fields(found));
    end

    state_clocks[phase_number]++;
    if (found[30] !== wanted[30] || found[0] !== wanted[0]) state_errors[phase_number]++;

    // each bank's window, from its swap to the end of its reset
    if (phase != RUN) close_windows();
    else
      for (int path = 0; path < 2; path++) begin
        mask = SHARED_BITS | (path == 0 ? PATH_A_BITS : PATH_B_BITS);
        if (path_index[path] == 0) begin
          window_open[path][path_bank[path]] = 1;
          window_errors[path][path_bank[path]] = 0;
          window_first[path][path_bank[path]] = phase_clock;
        end
        for (int bank = 0; bank < 2; bank++)
          if (window_open[path][bank] && differs(found, wanted, mask)) window_errors[path][bank]++;
        if (path_index[path] == RESET_END && window_open[path][1 - path_bank[path]]) begin
          check(window_errors[path][1 - path_bank[path]] == 0,
                $sformatf("window of path %s bank %0d from run clock %0d, every clock of its codes, int, rd, rst, orst, sample and sample_id",
                          path == 0 ? "A" : "B", 1 - path_bank[path], window_first[path][1 - path_bank[path]]));
          window_open[path][1 - path_bank[path]] = 0;
        end

        // first frame of a run: strobes of banks without a whole window are suppressed
        if (path_index[path] == STROBE && phase_clock < FRAME && !strobe_valid)
          check(found[33] === 1'b0 && (path == 0 ? found[9:8] : found[7:6]) == onehot(1 - path_bank[path]),
                $sformatf("first frame, run clock %0d: bank read without a strobe", phase_clock));
      end

    // the adc samples on the strobe's fall, one clock before this
    if (held_due && phase == RUN && model_live)
      check($abs(out - held_value(held_level, held_path, held_bank)) <= 1e-6 * $abs(held_level - VCM) + 1e-9,
            $sformatf("held sample of path %s bank %0d at clock %0d: %.9f V against %.9f V",
                      held_path == 0 ? "A" : "B", held_bank, clock_number, out,
                      held_value(held_level, held_path, held_bank)));
    held_due = phase == RUN && strobe_valid;
    held_path = strobe_path;
    held_bank = strobe_bank;
    held_level = emf;

    // read and sample_id outlast every strobe
    if (last_found[33] === 1'b1 && found[33] === 1'b0 && !reset_between)
      check(found[0] === 1'b0 && found[32:31] === last_found[32:31]
            && (last_found[32] ? found[7:6] : found[9:8]) === onehot(last_found[31]),
            $sformatf("clock %0d: read and sample_id %b hold past the strobe's fall", clock_number, last_found[32:31]));

    // wakes, strobes and sleeps as the outputs show them
    if (last_found[0] === 1'b1 && found[0] === 1'b0) begin
      wake_clocks.push_back(clock_number);
      strobe_count = 0;
    end
    if (last_found[33] !== 1'b1 && found[33] === 1'b1) begin
      strobe_count++;
      seen_strobe_clock = clock_number;
      seen_strobe_id = found[32:31];
    end
    if (last_found[0] === 1'b0 && found[0] === 1'b1) begin
      sleep_clocks.push_back(clock_number);
      burst_strobes.push_back(strobe_count);
      before_sleep.push_back(last_found);
      sleep_gaps.push_back(clock_number - seen_strobe_clock);
      sleep_ids.push_back(seen_strobe_id);
    end

    last_found = found;
    reset_between = 0;
  endtask

  task automatic finish_scenario();
    string names [0:3];
    names = '{"OFF", "WAKE", "RUN", "SLEEP"};
    check(differing == 0, $sformatf("every output in every clock (%0d clocks, %0d differ)", compared, differing));
    for (int state = 0; state < 4; state++)
      if (state_clocks[state] > 0)
        check(state_errors[state] == 0,
              $sformatf("pd and awake in %0d clocks of %s (%0d wrong)", state_clocks[state], names[state],
                        state_errors[state]));
    differing = 0;
    compared = 0;
    for (int state = 0; state < 4; state++) begin
      state_clocks[state] = 0;
      state_errors[state] = 0;
    end
  endtask

  // stimulus helpers; every wait is bounded by a count of clocks
  task automatic next_clock();
    @(posedge clk);
    #1;
  endtask

  task automatic clocks(input int count);
    repeat (count) next_clock();
  endtask

  task automatic wait_phase(input phase_t target, input int limit);
    int waited;
    waited = 0;
    while (phase != target && waited < limit) begin
      next_clock();
      waited++;
    end
    check(phase == target, $sformatf("%s reached within %0d clocks", target.name(), limit));
  endtask

  task automatic wait_run_clock(input int target, input int limit);
    int waited;
    waited = 0;
    while (!(phase == RUN && phase_clock == target) && waited < limit) begin
      next_clock();
      waited++;
    end
    check(phase == RUN && phase_clock == target, $sformatf("run clock %0d reached within %0d clocks", target, limit));
  endtask

  task automatic wait_strobes(input int count, input int limit);
    int waited;
    waited = 0;
    while (!(phase == RUN && strobes >= count) && waited < limit) begin
      next_clock();
      waited++;
    end
    check(phase == RUN && strobes >= count, $sformatf("%0d valid strobes within %0d clocks", count, limit));
  endtask

  // inputs change in the middle of the clock's high phase
  task automatic set_en(input logic value);
    #(INPUT_DELAY - 1);
    en = value;
  endtask

  task automatic set_cont(input logic value);
    #(INPUT_DELAY - 1);
    cont = value;
  endtask

  // reset held for three clocks, then released
  task automatic start_from_reset();
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(2);
  endtask

  // outputs that agree with a single state: awake with an int closed, or powered down with codes 0
  function automatic bit one_state(input logic [33:0] value);
    return (value[0] === 1'b0 && value[30] === 1'b1 && value[13:10] !== 4'b0000)
        || (value[0] === 1'b1 && value[30] === 1'b0 && value[29:10] === 20'b0);
  endfunction

  // scenarios
  task automatic power_up();
    real enable_time;
    scenario = "power-up with cont = 1";
    emf = VCM + 0.1;
    cont = 1'b1;
    #10 rst_n = 1'b0;
    next_clock();
    start_from_reset();
    set_en(1'b1);
    enable_time = $realtime;
    wait_phase(WAKE, 10);
    wait_run_clock(WINDOW + STROBE, WAKE_LENGTH + WINDOW + STROBE + 2);
    check(sample === 1'b1 && sample_id === 2'b00 && $realtime - 1.0 - enable_time <= 40e3,
          $sformatf("first valid strobe, path A bank 0, %.3f us after en", ($realtime - 1.0 - enable_time) / 1e3));
    wait_run_clock(3 * FRAME, 4 * FRAME);
    finish_scenario();
  endtask

  task automatic enable_mid_window();
    scenario = "en falls mid-window and rises again";
    wait_run_clock(3 * FRAME + 30, 4 * FRAME);
    set_en(1'b0);
    wait_phase(OFF, 5);
    emf = VCM - 0.09;
    clocks(10);
    set_en(1'b1);
    wait_phase(WAKE, 5);
    wait_run_clock(2 * FRAME + 10, 3 * FRAME);
    finish_scenario();
  endtask

  task automatic enable_every_clock();
    int delay, first;
    bit strobe_clock;
    real levels [0:3];
    levels = '{0.1, -0.11, 0.05, -0.07};
    set_en(1'b0);
    wait_phase(OFF, 5);
    clocks(2);
    for (int frame_clock = 0; frame_clock < FRAME; frame_clock++) begin
      scenario = $sformatf("enable low in frame clock %0d", frame_clock);
      strobe_clock = frame_clock % WINDOW == STROBE || (frame_clock + FRAME - PATH_B_DELAY) % WINDOW == STROBE;
      follow_model(frame_clock % PATH_B_DELAY >= READ_START && frame_clock % PATH_B_DELAY <= READ_END);
      set_en(1'b1);

      // en falls two clocks before the synchronised enable is low. From clock 60 on the first frame
      // repeats every later one, so those cases fall in the first frame to save run time.
      first = frame_clock >= PATH_B_DELAY + RESET_END + 1 ? 0 : FRAME;
      wait_run_clock(first + frame_clock - 2, 3 * FRAME);
      set_en(1'b0);
      clocks(2);
      check(sample === strobe_clock, $sformatf("sample is %b in frame clock %0d", sample, frame_clock));
      delay = 0;
      while (pd !== 1'b1 && delay < 5) begin
        next_clock();
        delay++;
      end
      if (strobe_clock)
        check(delay == 2, $sformatf("pd rises %0d clocks after enable is low in a strobe clock", delay));
      else check(delay == 1, $sformatf("pd rises %0d clocks after enable is low", delay));
      emf = VCM + levels[frame_clock % 4];
      clocks(3);
      finish_scenario();
    end
    follow_model(1);
    set_en(1'b1);
    scenario = "after the last enable case";
    wait_run_clock(FRAME + 60, 3 * FRAME);
    finish_scenario();
  endtask

  task automatic reset_in(input string state_name, input phase_t target, input int target_clock,
                          input bit strobe_hold);
    logic [33:0] found;
    scenario = {"rst_n asserted in ", state_name};
    set_en(1'b0);
    wait_phase(OFF, 5);
    clocks(2);
    if (target != OFF) set_en(1'b1);
    if (strobe_hold) begin
      // enable low in a strobe clock, then the reset in the clock that holds the read
      wait_run_clock(target_clock - 2, 3 * FRAME);
      set_en(1'b0);
      clocks(2);
      check(sample === 1'b1, "enable is low in a strobe clock");
      next_clock();
      check(pd === 1'b0 && sample === 1'b0 && (rd_a | rd_b) !== 2'b00, "read held one clock past the strobe");
    end else if (target == RUN) wait_run_clock(target_clock, 3 * FRAME);
    else if (target == WAKE) begin
      wait_phase(WAKE, 10);
      clocks(target_clock);
      check(phase == WAKE && phase_clock == target_clock, $sformatf("WAKE clock %0d reached", target_clock));
    end else begin
      wait_phase(target, PERIOD);
      clocks(target_clock);
    end

    #30 rst_n = 1'b0;
    #1;
    found = outputs;
    check(found === RESET_VALUE, $sformatf("outputs cleared at once: %s", fields(found)));
    emf = emf > VCM ? VCM - 0.06 : VCM + 0.06;
    clocks(3);
    rst_n = 1'b1;
    en = 1'b1;
    wait_phase(WAKE, 10);
    wait_run_clock(FRAME + 60, 2 * FRAME);
    finish_scenario();
  endtask

  task automatic resets_everywhere();
    reset_in("OFF", OFF, 2, 0);
    reset_in("WAKE while the banks reset", WAKE, 2, 0);
    reset_in("WAKE with bank 1 closed", WAKE, 30, 0);
    reset_in("RUN, first frame", RUN, 60, 0);
    reset_in("RUN, a strobe clock", RUN, FRAME + WINDOW + STROBE, 0);
    reset_in("RUN, the clock after an en fall in a strobe clock", RUN, FRAME + WINDOW + PATH_B_DELAY + STROBE, 1);
    cont = 1'b0;
    reset_in("SLEEP", SLEEP, 20, 0);

    // reset again while the synchroniser releases
    scenario = "rst_n asserted as the reset releases";
    cont = 1'b1;
    clocks(7);
    rst_n = 1'b0;
    clocks(3);
    #20 rst_n = 1'b1;
    next_clock();
    next_clock();
    #20 rst_n = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    wait_phase(WAKE, 10);
    wait_run_clock(FRAME + 60, 2 * FRAME);
    finish_scenario();
  endtask

  task automatic sleep_cycle();
    int count;
    logic [33:0] last;
    logic [1:0]  last_id;
    scenario = "SLEEP and WAKE with cont = 0";
    emf = VCM + 0.08;
    set_en(1'b0);
    wait_phase(OFF, 5);
    follow_model(1);
    restart(1'b0);
    wait_phase(SLEEP, 2 * PERIOD);
    emf = VCM - 0.1;
    wait_phase(WAKE, PERIOD);
    wait_phase(SLEEP, PERIOD);
    clocks(3);

    count = wake_clocks.size();
    check(count == 2 && wake_clocks[1] - wake_clocks[0] == PERIOD,
          $sformatf("second wake follows the first by %0d clocks", count == 2 ? wake_clocks[1] - wake_clocks[0] : -1));
    check(sleep_clocks.size() == 2, $sformatf("two sleeps seen (%0d)", sleep_clocks.size()));
    for (int burst = 0; burst < sleep_clocks.size(); burst++) begin
      last = before_sleep[burst];
      last_id = sleep_ids[burst];
      check(burst_strobes[burst] == BURST, $sformatf("burst %0d holds %0d strobes", burst, burst_strobes[burst]));
      check(sleep_gaps[burst] == RESET_END - STROBE + 1,
            $sformatf("SLEEP %0d begins %0d clocks after the last strobe", burst, sleep_gaps[burst]));
      check((last_id[1] ? last[3:2] : last[5:4]) == onehot(last_id[0]),
            $sformatf("SLEEP %0d follows the reset of the last bank read (%b)", burst, last_id));
    end
    finish_scenario();
  endtask

  task automatic follow_model(input bit live);
    if (live != model_live) check(phase == OFF && outputs === RESET_VALUE, "model switched in OFF");
    model_live = live;
  endtask

  // from OFF into a new wake with the given cont
  task automatic restart(input logic continuous);
    set_en(1'b0);
    wait_phase(OFF, 5);
    set_cont(continuous);
    clocks(2);
    sleep_clocks.delete();
    burst_strobes.delete();
    before_sleep.delete();
    sleep_gaps.delete();
    sleep_ids.delete();
    wake_clocks.delete();
    set_en(1'b1);
    wait_phase(WAKE, 5);
  endtask

  task automatic expect_no_sleep();
    wait_strobes(BURST + 4, 2 * PERIOD);
    check(sleep_clocks.size() == 0 && pd === 1'b0, $sformatf("RUN past %0d strobes without SLEEP", BURST + 4));
  endtask

  task automatic expect_burst();
    wait_phase(SLEEP, 2 * PERIOD);
    clocks(1);
    check(sleep_clocks.size() == 1 && burst_strobes[0] == BURST && sleep_gaps[0] == RESET_END - STROBE + 1,
          $sformatf("SLEEP %0d clocks after the strobe that ends a burst of %0d", sleep_gaps.size() ? sleep_gaps[0] : -1,
                    burst_strobes.size() ? burst_strobes[0] : -1));
  endtask

  task automatic cont_everywhere();
    int decision;

    set_en(1'b0);
    wait_phase(OFF, 5);
    follow_model(0);

    scenario = "cont falls in WAKE";
    restart(1'b1);
    clocks(20);
    set_cont(1'b0);
    expect_burst();
    finish_scenario();

    scenario = "cont rises in OFF";
    restart(1'b1);
    expect_no_sleep();
    finish_scenario();

    scenario = "cont rises in WAKE";
    restart(1'b0);
    clocks(20);
    set_cont(1'b1);
    expect_no_sleep();
    finish_scenario();

    scenario = "cont falls in RUN before the burst ends";
    restart(1'b1);
    wait_strobes(5, 2 * FRAME);
    set_cont(1'b0);
    expect_burst();
    finish_scenario();

    scenario = "cont rises in RUN before the burst ends";
    restart(1'b0);
    wait_strobes(8, 3 * FRAME);
    set_cont(1'b1);
    expect_no_sleep();
    finish_scenario();

    // cont moves 1 ps either side of the decision's own edge and of the last edge whose sample
    // reaches the decision through the synchroniser
    decision = WINDOW + STROBE + (BURST - 1) * PATH_B_DELAY + RESET_END - STROBE;
    for (int direction = 0; direction < 2; direction++)
      for (int edge_offset = -2; edge_offset <= 0; edge_offset += 2)
        for (int side = -1; side <= 1; side += 2) begin
          scenario = $sformatf("cont %s %0d ps from decision edge %0d", direction == 0 ? "rises" : "falls",
                               side, edge_offset);
          restart(direction == 0 ? 1'b0 : 1'b1);
          wait_run_clock(decision + edge_offset, 2 * PERIOD);
          #(CLOCK_PERIOD - 1.0 + side * 0.001);
          cont = direction == 0;
          next_clock();
          for (int clock = edge_offset + 1; clock <= 2; clock++) begin
            check(one_state(outputs), $sformatf("run clock %0d%+0d: outputs of a single state, %s", decision, clock,
                                                fields(outputs)));
            next_clock();
          end
          finish_scenario();
        end
  endtask

  // continues from the second SLEEP of the wake cycle
  task automatic cont_in_sleep();
    int start;

    scenario = "cont pulses and then rises in SLEEP";
    clocks(100);
    set_cont(1'b1);
    clocks(5);
    set_cont(1'b0);
    clocks(1000);
    check(phase == SLEEP && pd === 1'b1, "still in SLEEP after a pulse on cont");
    set_cont(1'b1);
    sleep_clocks.delete();
    wait_phase(WAKE, PERIOD);
    expect_no_sleep();
    finish_scenario();

    // the burst end compares with at least, so a run already past its burst ends at the next bank reset
    scenario = "cont falls in RUN after the burst";
    clocks(7);
    set_cont(1'b0);
    start = clock_number;
    wait_phase(SLEEP, 2 * FRAME);
    clocks(1);
    check(sleep_clocks.size() == 1 && sleep_clocks[0] - start <= 2 + PATH_B_DELAY
          && sleep_gaps[0] == RESET_END - STROBE + 1,
          $sformatf("SLEEP %0d clocks after cont falls, %0d after a strobe",
                    sleep_clocks.size() ? sleep_clocks[0] - start : -1, sleep_gaps.size() ? sleep_gaps[0] : -1));
    finish_scenario();
  endtask

  initial begin
    string path, name;
    real value;
    listing = $test$plusargs("list");
    if (!$value$plusargs("window=%s", path)) $fatal(1, "logic_bench: +window=FILE is required");
    for (int index = 0; index < WINDOW; index++) table_codes[index] = 'x;
    $readmemh(path, table_codes);
    window_sum = 0.0;
    for (int index = 0; index < WINDOW; index++) begin
      if ($isunknown(table_codes[index])) $fatal(1, "logic_bench: %s lacks entry %0d", path, index);
      window_sum += table_codes[index];
    end
    if (!$value$plusargs("unit_resistance=%f", unit_resistance))
      $fatal(1, "logic_bench: +unit_resistance=OHMS is required");
    for (int path_number = 0; path_number < 2; path_number++)
      for (int bank = 0; bank < 2; bank++) begin
        name = $sformatf("c_on_%s%0d", path_number == 0 ? "a" : "b", bank);
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "logic_bench: +%s=FARADS is required", name);
        capacitance[path_number][bank] = value;
      end

    for (int state = 0; state < 4; state++) begin
      state_clocks[state] = 0;
      state_errors[state] = 0;
    end
    close_windows();

    fork
      begin
        #(FIRST_EDGE);
        forever begin
          clk = 1'b1;
          #(CLOCK_PERIOD / 2) clk = 1'b0;
          #(CLOCK_PERIOD / 2);
        end
      end
    join_none

    power_up();
    enable_mid_window();
    enable_every_clock();
    resets_everywhere();
    cont_everywhere();
    sleep_cycle();
    cont_in_sleep();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
