// ---------------------------------------------------------------------------
// march_tb.sv  -  self-checking testbench of march_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module march_tb;

  import core_fault::*;

  localparam real PERIOD_NS  = 20.0;
  localparam int  OPERATIONS = 160;
  localparam int  WAIT_LIMIT = 400;
  localparam int  IDLE_FALLS = 400;

  // ---------------------------------------------------------------------------
  // Lanes
  // ---------------------------------------------------------------------------

  // Every lane is one controller on one core model. Lanes 0 to 18 share one
  // start and differ in their fault, and the last five run their own stimulus.
  localparam int FAULT_LANES = 19;
  localparam int LANES       = 24;

  localparam int RESTART_LANE     = 19;
  localparam int CLEAR_LANE       = 20;
  localparam int AGAIN_LANE       = 21;
  localparam int START_HIGH_LANE  = 22;
  localparam int ENABLE_LANE      = 23;

  //                                   kind                 word   bit    value  rising other  bit
  localparam fault_t FAULTS [LANES] = '{
    '{NONE,                4'd0,  4'd0,  1'b0,  1'b0,  4'd0,  4'd0},
    '{STUCK_AT,            4'd5,  4'd3,  1'b0,  1'b0,  4'd0,  4'd0},
    '{STUCK_AT,            4'd10, 4'd12, 1'b1,  1'b0,  4'd0,  4'd0},
    '{TRANSITION,          4'd7,  4'd0,  1'b0,  1'b1,  4'd0,  4'd0},
    '{TRANSITION,          4'd12, 4'd15, 1'b0,  1'b0,  4'd0,  4'd0},
    '{ADDRESS_ALIAS,       4'd9,  4'd0,  1'b0,  1'b0,  4'd4,  4'd0},
    '{ADDRESS_ALIAS,       4'd2,  4'd0,  1'b0,  1'b0,  4'd13, 4'd0},
    '{INVERSION_COUPLING,  4'd11, 4'd6,  1'b0,  1'b1,  4'd3,  4'd6},
    '{INVERSION_COUPLING,  4'd3,  4'd6,  1'b0,  1'b1,  4'd11, 4'd6},
    '{INVERSION_COUPLING,  4'd8,  4'd1,  1'b0,  1'b0,  4'd2,  4'd9},
    '{INVERSION_COUPLING,  4'd2,  4'd9,  1'b0,  1'b0,  4'd8,  4'd1},
    '{IDEMPOTENT_COUPLING, 4'd14, 4'd4,  1'b0,  1'b1,  4'd6,  4'd10},
    '{IDEMPOTENT_COUPLING, 4'd6,  4'd10, 1'b0,  1'b1,  4'd14, 4'd4},
    '{IDEMPOTENT_COUPLING, 4'd13, 4'd7,  1'b1,  1'b1,  4'd1,  4'd2},
    '{IDEMPOTENT_COUPLING, 4'd1,  4'd2,  1'b1,  1'b1,  4'd13, 4'd7},
    '{IDEMPOTENT_COUPLING, 4'd9,  4'd11, 1'b0,  1'b0,  4'd0,  4'd5},
    '{IDEMPOTENT_COUPLING, 4'd0,  4'd5,  1'b0,  1'b0,  4'd9,  4'd11},
    '{IDEMPOTENT_COUPLING, 4'd15, 4'd14, 1'b1,  1'b0,  4'd4,  4'd8},
    '{IDEMPOTENT_COUPLING, 4'd4,  4'd8,  1'b1,  1'b0,  4'd15, 4'd14},
    '{NONE,                4'd0,  4'd0,  1'b0,  1'b0,  4'd0,  4'd0},
    '{STUCK_AT,            4'd0,  4'd0,  1'b1,  1'b0,  4'd0,  4'd0},
    '{NONE,                4'd0,  4'd0,  1'b0,  1'b0,  4'd0,  4'd0},
    '{NONE,                4'd0,  4'd0,  1'b0,  1'b0,  4'd0,  4'd0},
    '{STUCK_AT,            4'd0,  4'd0,  1'b1,  1'b0,  4'd0,  4'd0}
  };

  string fault_names [FAULT_LANES] = '{
    "clean",
    "stuck_at_0",
    "stuck_at_1",
    "transition_rise",
    "transition_fall",
    "alias_to_lower",
    "alias_to_upper",
    "inversion_rise_below",
    "inversion_rise_above",
    "inversion_fall_below",
    "inversion_fall_above",
    "idempotent_rise_0_below",
    "idempotent_rise_0_above",
    "idempotent_rise_1_below",
    "idempotent_rise_1_above",
    "idempotent_fall_0_below",
    "idempotent_fall_0_above",
    "idempotent_fall_1_below",
    "idempotent_fall_1_above"
  };

  logic       clk;
  logic       lane_test_en [LANES];
  logic       lane_start   [LANES];
  logic [3:0] lane_ta      [LANES];
  logic       lane_twe     [LANES];
  logic       lane_td      [LANES];
  logic       lane_done    [LANES];
  logic       lane_fail    [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [15:0] q;

    march_ctrl controller (
      .clk     (clk),
      .test_en (lane_test_en[lane]),
      .start   (lane_start[lane]),
      .q       (q),
      .ta      (lane_ta[lane]),
      .twe     (lane_twe[lane]),
      .td      (lane_td[lane]),
      .done    (lane_done[lane]),
      .fail    (lane_fail[lane])
    );

    // functional pins held at a read of word 0
    core_model #(.FAULT(FAULTS[lane])) core (
      .clk     (clk),
      .a       (4'd0),
      .we      (1'b0),
      .d       (16'd0),
      .test_en (lane_test_en[lane]),
      .ta      (lane_ta[lane]),
      .twe     (lane_twe[lane]),
      .td      (lane_td[lane]),
      .q       (q)
    );
  end

  // The clock stops once the results are printed, and the simulation ends
  // with no events left. A $finish would print a line after the figure.
  bit finished = 1'b0;

  initial begin
    clk = 1'b0;
    while (!finished)
      #(PERIOD_NS / 2) clk = !clk;
  end

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------

  // clean run, its checks and the faults first, then the START and TEST_EN cases
  localparam int SEQUENCE_CASE = 1;
  localparam int LAUNCH_CASE   = 2;
  localparam int INPUT_CASES   = FAULT_LANES + 2;
  localparam int CASES         = INPUT_CASES + 8;

  string case_name     [CASES];
  string case_expected [CASES];
  string case_measured [CASES];
  bit    case_ok       [CASES];
  bit    case_written  [CASES];

  function automatic void record(input int slot, input string name, input string expected,
                                 input string measured, input bit ok);
    case_name[slot]     = name;
    case_expected[slot] = expected;
    case_measured[slot] = measured;
    case_ok[slot]       = ok;
    case_written[slot]  = 1'b1;
  endfunction

  function automatic string pad(input string text, input int width);
    string padded = text;
    while (padded.len() < width)
      padded = {padded, " "};
    return padded;
  endfunction

  function automatic string done_text(input int cycles);
    if (cycles < 0)
      return $sformatf("no done in %0d cycles", WAIT_LIMIT);
    return $sformatf("done at %0d", cycles);
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus and measurement
  // ---------------------------------------------------------------------------

  // Inputs move 5 ns after CLK rises, half way through the high phase, so
  // every START and TEST_EN edge is well clear of the controller's fall.
  task automatic enable(input int lane);
    lane_test_en[lane] = 1'b0;
    lane_start[lane]   = 1'b0;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #5 lane_test_en[lane] = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // One cycle of START high. DONE and FAIL are taken just before the rise of
  // START and 1 ns after the fall that samples it.
  task automatic pulse_start(input int lane, output realtime sampled,
                             output logic done_before, output logic done_after,
                             output logic fail_before, output logic fail_after);
    @(posedge clk);
    #5;
    done_before = lane_done[lane];
    fail_before = lane_fail[lane];
    lane_start[lane] = 1'b1;
    @(negedge clk);
    sampled = $realtime;
    #1;
    done_after = lane_done[lane];
    fail_after = lane_fail[lane];
    #4 lane_start[lane] = 1'b0;
  endtask

  // Cycles are whole CLK periods from the fall that sampled START to the
  // fall at which DONE is first seen high.
  task automatic watch(input int lane, input realtime sampled, output int done_cycle,
                       output logic fail_at_done, output int first_fail);
    done_cycle   = -1;
    fail_at_done = 1'b0;
    first_fail   = -1;
    for (int fall = 0; fall < WAIT_LIMIT; fall++) begin
      @(negedge clk);
      #1;
      if (first_fail < 0 && lane_fail[lane])
        first_fail = int'(($realtime - 1.0 - sampled) / PERIOD_NS);
      if (lane_done[lane]) begin
        done_cycle   = int'(($realtime - 1.0 - sampled) / PERIOD_NS);
        fail_at_done = lane_fail[lane];
        break;
      end
    end
  endtask

  // An operation is any fall after which TWE is high or TA has left 0.
  task automatic idle(input int lane, input int falls, output int operations,
                      output int done_falls);
    operations = 0;
    done_falls = 0;
    repeat (falls) begin
      @(negedge clk);
      #1;
      if (lane_twe[lane] || lane_ta[lane] != 4'd0)
        operations++;
      if (lane_done[lane])
        done_falls++;
    end
  endtask

  // address, write enable and data of operation n of March C-
  function automatic logic [5:0] march_operation(input int n);
    int         element;
    int         step;
    logic [3:0] address;
    logic       write;
    logic       data;
    if (n < 16)
      return {4'(n), 1'b1, 1'b0};
    if (n >= 144)
      return {4'(n - 144), 1'b0, 1'b0};
    element = 1 + (n - 16) / 32;
    step    = (n - 16) % 32;
    address = (element >= 3) ? 4'(15 - step / 2) : 4'(step / 2);
    write   = (step % 2) == 1;
    data    = (element == 1) || (element == 3);
    return {address, write, write && data};
  endfunction

  // ---------------------------------------------------------------------------
  // Fault lanes and the operation sequence
  // ---------------------------------------------------------------------------

  task automatic check_sequence(input int lane);
    int         in_order = 0;
    int         reads    = 0;
    int         writes   = 0;
    logic [5:0] wanted;
    for (int n = 0; n < OPERATIONS; n++) begin
      @(posedge clk);
      wanted = march_operation(n);
      if (lane_twe[lane])
        writes++;
      else
        reads++;
      if (lane_ta[lane] == wanted[5:2] && lane_twe[lane] == wanted[1]
          && (!wanted[1] || lane_td[lane] == wanted[0]))
        in_order++;
    end
    record(SEQUENCE_CASE, "sequence", "160 of 160 in order, 80 reads, 80 writes",
           $sformatf("%0d of %0d in order, %0d reads, %0d writes",
                     in_order, OPERATIONS, reads, writes),
           in_order == OPERATIONS && reads == 80 && writes == 80);
  endtask

  // The controller launches on the fall, so its outputs must never move
  // while CLK is high, where the core's input latches close.
  int launch_high = 0;
  int launch_low  = 0;

  always @(lane_ta[0] or lane_twe[0] or lane_td[0]) begin
    if (clk)
      launch_high++;
    else
      launch_low++;
  end

  task automatic run_fault_lanes();
    realtime sampled;
    int      done_cycle [FAULT_LANES];
    logic    fail_at_done [FAULT_LANES];
    int      first_fail [FAULT_LANES];
    int      cycles;
    bit      all_done;
    string   measured;
    logic    expected_fail;

    for (int lane = 0; lane < FAULT_LANES; lane++) begin
      lane_test_en[lane] = 1'b0;
      lane_start[lane]   = 1'b0;
      done_cycle[lane]   = -1;
      fail_at_done[lane] = 1'b0;
      first_fail[lane]   = -1;
    end
    repeat (3) @(negedge clk);
    @(posedge clk);
    #5;
    for (int lane = 0; lane < FAULT_LANES; lane++)
      lane_test_en[lane] = 1'b1;
    repeat (2) @(negedge clk);
    @(posedge clk);
    #5;
    for (int lane = 0; lane < FAULT_LANES; lane++)
      lane_start[lane] = 1'b1;
    @(negedge clk);
    sampled = $realtime;

    fork
      check_sequence(0);
      begin
        #5;
        for (int lane = 0; lane < FAULT_LANES; lane++)
          lane_start[lane] = 1'b0;
        for (int fall = 0; fall < WAIT_LIMIT; fall++) begin
          @(negedge clk);
          #1;
          cycles   = int'(($realtime - 1.0 - sampled) / PERIOD_NS);
          all_done = 1'b1;
          for (int lane = 0; lane < FAULT_LANES; lane++) begin
            if (first_fail[lane] < 0 && lane_fail[lane])
              first_fail[lane] = cycles;
            if (done_cycle[lane] < 0 && lane_done[lane]) begin
              done_cycle[lane]   = cycles;
              fail_at_done[lane] = lane_fail[lane];
            end
            if (done_cycle[lane] < 0)
              all_done = 1'b0;
          end
          if (all_done)
            break;
        end
      end
    join

    record(LAUNCH_CASE, "launch_edge", "0 output changes while CLK is high",
           $sformatf("%0d output changes while CLK is high, %0d while low", launch_high, launch_low),
           launch_high == 0 && launch_low > 0);

    for (int lane = 0; lane < FAULT_LANES; lane++) begin
      expected_fail = FAULTS[lane].kind != NONE;
      measured = $sformatf("fail %0d, %s", fail_at_done[lane], done_text(done_cycle[lane]));
      if (first_fail[lane] >= 0)
        measured = {measured, $sformatf(", first fail at %0d", first_fail[lane])};
      record((lane == 0) ? 0 : lane + 2, fault_names[lane],
             $sformatf("fail %0d, done at %0d", expected_fail, OPERATIONS), measured,
             fail_at_done[lane] == expected_fail && done_cycle[lane] == OPERATIONS);
    end
  endtask

  // ---------------------------------------------------------------------------
  // START and TEST_EN cases
  // ---------------------------------------------------------------------------

  task automatic run_restart();
    realtime first_start, second_start;
    logic    done_before, done_after, fail_before, fail_after;
    int      operations, done_falls, done_cycle, first_fail;
    logic    fail_at_done;

    enable(RESTART_LANE);
    pulse_start(RESTART_LANE, first_start, done_before, done_after, fail_before, fail_after);
    idle(RESTART_LANE, 70, operations, done_falls);
    pulse_start(RESTART_LANE, second_start, done_before, done_after, fail_before, fail_after);
    watch(RESTART_LANE, second_start, done_cycle, fail_at_done, first_fail);
    record(INPUT_CASES + 0, "restart_mid_run",
           "no done before, fail 0, done at 160",
           $sformatf("%0d done falls before, fail %0d, %s (%0d after the first start)",
                     done_falls, fail_at_done, done_text(done_cycle),
                     done_cycle + int'((second_start - first_start) / PERIOD_NS)),
           done_falls == 0 && !fail_at_done && done_cycle == OPERATIONS);
  endtask

  task automatic run_restart_clears_fail();
    realtime first_start, second_start;
    logic    done_before, done_after, fail_before, fail_after;
    int      operations, done_falls, done_cycle, first_fail;
    logic    fail_at_done;

    enable(CLEAR_LANE);
    pulse_start(CLEAR_LANE, first_start, done_before, done_after, fail_before, fail_after);
    idle(CLEAR_LANE, 70, operations, done_falls);
    pulse_start(CLEAR_LANE, second_start, done_before, done_after, fail_before, fail_after);
    watch(CLEAR_LANE, second_start, done_cycle, fail_at_done, first_fail);
    record(INPUT_CASES + 1, "restart_clears_fail",
           "fail 1 then 0 at the start, fail 1, done at 160",
           $sformatf("fail %0d then %0d at the start, fail %0d, %s, first fail at %0d",
                     fail_before, fail_after, fail_at_done, done_text(done_cycle), first_fail),
           fail_before && !fail_after && fail_at_done && done_cycle == OPERATIONS);
  endtask

  task automatic run_again_after_done();
    realtime first_start, second_start;
    logic    done_before, done_after, fail_before, fail_after;
    int      operations, done_falls, first_done, second_done, first_fail;
    logic    first_fail_at_done, second_fail_at_done;

    enable(AGAIN_LANE);
    pulse_start(AGAIN_LANE, first_start, done_before, done_after, fail_before, fail_after);
    watch(AGAIN_LANE, first_start, first_done, first_fail_at_done, first_fail);
    idle(AGAIN_LANE, 5, operations, done_falls);
    pulse_start(AGAIN_LANE, second_start, done_before, done_after, fail_before, fail_after);
    watch(AGAIN_LANE, second_start, second_done, second_fail_at_done, first_fail);
    record(INPUT_CASES + 2, "restart_after_done",
           "done at 160, 1 then 0 at the start, fail 0, done at 160",
           $sformatf("%s, %0d then %0d at the start, fail %0d, %s",
                     done_text(first_done), done_before, done_after,
                     second_fail_at_done, done_text(second_done)),
           first_done == OPERATIONS && done_before && !done_after
           && !second_fail_at_done && second_done == OPERATIONS);
  endtask

  task automatic run_start_high_at_enable();
    realtime sampled;
    logic    done_before, done_after, fail_before, fail_after;
    int      operations, done_falls, done_cycle, first_fail;
    logic    fail_at_done;

    lane_test_en[START_HIGH_LANE] = 1'b0;
    lane_start[START_HIGH_LANE]   = 1'b1;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #5 lane_test_en[START_HIGH_LANE] = 1'b1;
    idle(START_HIGH_LANE, IDLE_FALLS, operations, done_falls);
    record(INPUT_CASES + 3, "start_high_at_enable",
           $sformatf("0 operations, 0 done falls in %0d", IDLE_FALLS),
           $sformatf("%0d operations, %0d done falls in %0d", operations, done_falls, IDLE_FALLS),
           operations == 0 && done_falls == 0);

    @(posedge clk);
    #5 lane_start[START_HIGH_LANE] = 1'b0;
    repeat (3) @(negedge clk);
    pulse_start(START_HIGH_LANE, sampled, done_before, done_after, fail_before, fail_after);
    watch(START_HIGH_LANE, sampled, done_cycle, fail_at_done, first_fail);
    record(INPUT_CASES + 4, "start_after_enable", "fail 0, done at 160",
           $sformatf("fail %0d, %s", fail_at_done, done_text(done_cycle)),
           !fail_at_done && done_cycle == OPERATIONS);
  endtask

  task automatic run_enable_low_mid_run();
    realtime sampled;
    logic    done_before, done_after, fail_before, fail_after;
    int      operations, done_falls, done_cycle, first_fail;
    int      low_operations, low_done_falls;
    logic    fail_at_done;
    logic    fail_running, done_low, fail_low, twe_low;
    logic    [3:0] ta_low;

    enable(ENABLE_LANE);
    pulse_start(ENABLE_LANE, sampled, done_before, done_after, fail_before, fail_after);
    idle(ENABLE_LANE, 90, operations, done_falls);
    fail_running = lane_fail[ENABLE_LANE];

    @(posedge clk);
    #5 lane_test_en[ENABLE_LANE] = 1'b0;
    #1;
    done_low = lane_done[ENABLE_LANE];
    fail_low = lane_fail[ENABLE_LANE];
    twe_low  = lane_twe[ENABLE_LANE];
    ta_low   = lane_ta[ENABLE_LANE];
    idle(ENABLE_LANE, 20, low_operations, low_done_falls);
    record(INPUT_CASES + 5, "enable_low_mid_run",
           "fail 1 then 0 in 1 ns, done 0, idle while low",
           $sformatf("fail %0d then %0d in 1 ns, done %0d, twe %0d, ta %0d, %0d operations and %0d done falls while low",
                     fail_running, fail_low, done_low, twe_low, ta_low,
                     low_operations, low_done_falls),
           fail_running && !fail_low && !done_low && !twe_low && ta_low == 4'd0
           && low_operations == 0 && low_done_falls == 0);

    @(posedge clk);
    #5 lane_test_en[ENABLE_LANE] = 1'b1;
    idle(ENABLE_LANE, IDLE_FALLS, operations, done_falls);
    record(INPUT_CASES + 6, "enable_low_no_run",
           $sformatf("0 operations, 0 done falls in %0d", IDLE_FALLS),
           $sformatf("%0d operations, %0d done falls in %0d", operations, done_falls, IDLE_FALLS),
           operations == 0 && done_falls == 0);

    pulse_start(ENABLE_LANE, sampled, done_before, done_after, fail_before, fail_after);
    watch(ENABLE_LANE, sampled, done_cycle, fail_at_done, first_fail);
    record(INPUT_CASES + 7, "enable_low_new_start", "fail 1, done at 160",
           $sformatf("fail %0d, %s, first fail at %0d", fail_at_done, done_text(done_cycle), first_fail),
           fail_at_done && done_cycle == OPERATIONS);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int failures;

    fork
      run_fault_lanes();
      run_restart();
      run_restart_clears_fail();
      run_again_after_done();
      run_start_high_at_enable();
      run_enable_low_mid_run();
    join

    failures = 0;
    $display("%s %s %s %s", pad("case", 24), pad("expected", 56), pad("measured", 84), "result");
    for (int slot = 0; slot < CASES; slot++) begin
      if (!case_written[slot])
        $fatal(1, "case %0d recorded nothing", slot);
      $display("%s %s %s %s", pad(case_name[slot], 24), pad(case_expected[slot], 56),
               pad(case_measured[slot], 84), case_ok[slot] ? "ok" : "miss");
      if (!case_ok[slot])
        failures++;
    end
    $display("failures = %0d", failures);
    finished = 1'b1;
  end

  initial begin
    repeat (5000) @(posedge clk);
    $fatal(1, "time-out after 5000 cycles");
  end

endmodule
