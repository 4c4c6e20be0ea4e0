`timescale 1ns / 1ps

module coquad_trim_tb;

  localparam real CLOCK_NS = 20.0;
  localparam real ERROR_LSB = 0.0025;
  localparam int SETTLE_CYCLES = 500;
  localparam int SEARCH_TIMEOUT = 12 * (2 * SETTLE_CYCLES + 100);
  localparam int MAX_DELAY = 24;

  typedef enum {NORMAL, STALE, EARLY, REPEATED, HELD} meter_mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic error_valid = 1'b0;
  logic signed [7:0] f0_error = '0;
  logic [5:0] code;
  logic measure, done, out_of_range;
  logic signed [7:0] residual;

  real f0_hz, q, lp_offset_v, supply_a;
  // no initial value, so that setting code 0 first is a change that the model sees
  logic [5:0] table_code;
  real table_f0, table_q, table_offset, table_supply;
  real f0_table [0:63];

  meter_mode_t mode = NORMAL;
  real target = 1.0e6;
  integer seed = 20261224;
  logic is_answer = 1'b0;
  bit meter_busy = 1'b0;
  bit monitor_on = 1'b0;

  int failures = 0;
  int searches = 0;
  int requests = 0;
  int ties = 0;

  always #(CLOCK_NS / 2) clk = ~clk;

  coquad_trim dut (
    .clk, .rst_n, .start, .code, .measure, .error_valid, .f0_error, .done, .residual, .out_of_range
  );

  coquad_model loop_model (.code(code), .f0_hz(f0_hz), .q(q), .lp_offset_v(lp_offset_v), .supply_a(supply_a));

  coquad_model table_model (
    .code(table_code), .f0_hz(table_f0), .q(table_q), .lp_offset_v(table_offset), .supply_a(table_supply)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t: %s (target %.1f Hz, mode %s, code %0d)", $time, message, target, mode.name(), code);
  endtask

  // meter

  function automatic logic signed [7:0] reading(input real f0);
    real ratio;
    ratio = (f0 - target) / target / ERROR_LSB;
    if (ratio >= 126.5) return 8'sd127;
    if (ratio <= -126.5) return -8'sd127;
    if (ratio >= 0.0) return 8'($rtoi(ratio + 0.5));
    return -8'($rtoi(0.5 - ratio));
  endfunction

  function automatic logic signed [7:0] opposite(input logic signed [7:0] value);
    return value[7] ? 8'sd100 : -8'sd100;
  endfunction

  function automatic real distance(input real f0);
    return f0 > target ? f0 - target : target - f0;
  endfunction

  function automatic int magnitude(input logic signed [7:0] value);
    return value < 0 ? -int'(value) : int'(value);
  endfunction

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic pulse(input logic signed [7:0] value, input logic answer);
    error_valid <= 1'b1;
    f0_error <= value;
    is_answer <= answer;
    @(posedge clk);
    error_valid <= 1'b0;
    f0_error <= 8'($random(seed));
    is_answer <= 1'b0;
  endtask

  task automatic answer_request();
    logic signed [7:0] value;

    repeat (random_below(MAX_DELAY) + (mode == EARLY ? 1 : 0)) @(posedge clk);
    value = reading(f0_hz);

    case (mode)
      HELD: begin
        // level held into the next request, with the wrong sign after its first cycle
        error_valid <= 1'b1;
        f0_error <= value;
        is_answer <= 1'b1;
        @(posedge clk);
        f0_error <= opposite(value);
        is_answer <= 1'b0;
        repeat (SETTLE_CYCLES + 40) @(posedge clk);
        error_valid <= 1'b0;
      end

      REPEATED: begin
        pulse(value, 1'b1);
        @(posedge clk);
        pulse(opposite(value), 1'b0);
      end

      STALE: begin
        pulse(value, 1'b1);
        repeat (random_below(SETTLE_CYCLES - 10) + 1) @(posedge clk);
        pulse(value, 1'b0);
      end

      EARLY: begin
        pulse(value, 1'b1);
        repeat (random_below(SETTLE_CYCLES - 10) + 1) @(posedge clk);
        pulse(opposite(value), 1'b0);
      end

      default: pulse(value, 1'b1);
    endcase
  endtask

  initial begin : meter
    forever begin
      @(posedge clk);
      if (measure) begin
        meter_busy = 1'b1;
        answer_request();
        meter_busy = 1'b0;
      end
    end
  end

  // a pulse raised together with the request, before the meter could have seen it
  initial begin : early_pulse
    forever begin
      @(posedge measure);
      if (mode == EARLY) begin
        error_valid <= 1'b1;
        f0_error <= -8'sd127;
        @(posedge clk);
        error_valid <= 1'b0;
      end
    end
  end

  // protocol monitor
  int stable_cycles = 0;

  always @(posedge clk) begin : monitor
    logic measure_before, done_before, answer_before;
    logic [5:0] code_before;
    logic signed [7:0] residual_before;

    measure_before = measure;
    done_before = done;
    answer_before = is_answer;
    code_before = code;
    residual_before = residual;
    #1;

    if (monitor_on) begin
      if (code == code_before) stable_cycles++;
      else stable_cycles = 0;

      if (!measure_before && measure) begin
        requests++;
        if (stable_cycles < SETTLE_CYCLES) fail($sformatf("measure raised %0d cycles after a code change", stable_cycles));
      end
      if (measure_before && measure && code != code_before) fail("code changed during a request");
      if (measure && done) fail("measure and done high together");
      if (measure_before && !measure && !answer_before) fail("request closed without an answer");
      if (answer_before && !(measure_before && !measure)) fail("answer not taken");
      if (done_before && done && (code != code_before || residual != residual_before)) fail("result changed while done");
    end
  end

  // expected code: the code whose f0 is nearest the target, except that when the meter reads it and
  // its neighbour across the target with errors of equal size, the lower of the two is expected
  task automatic expected_code(output int nearest, output bit tie);
    int other;
    nearest = 0;
    for (int index = 1; index < 64; index++)
      if (distance(f0_table[index]) < distance(f0_table[nearest])) nearest = index;
    other = f0_table[nearest] >= target ? nearest - 1 : nearest + 1;
    tie = 1'b0;
    if (other >= 0 && other <= 63)
      if (magnitude(reading(f0_table[other])) == magnitude(reading(f0_table[nearest]))) begin
        tie = 1'b1;
        if (other < nearest) nearest = other;
      end
  endtask

  task automatic wait_meter_idle();
    int cycles;
    cycles = 0;
    while ((meter_busy || error_valid) && cycles < SEARCH_TIMEOUT) begin
      @(posedge clk);
      cycles++;
    end
    @(posedge clk);
  endtask

  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (!done && cycles < SEARCH_TIMEOUT) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (!done) fail($sformatf("no done within %0d cycles", SEARCH_TIMEOUT));
  endtask

  task automatic run_search(input real new_target, input meter_mode_t new_mode);
    int expected, expected_requests;
    logic signed [7:0] expected_residual;
    bit tie;

    wait_meter_idle();
    target = new_target;
    mode = new_mode;
    requests = 0;
    searches++;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    #1;
    if (done) fail("done still high after start");

    wait_done();
    if (!done) return;

    expected_code(expected, tie);
    if (tie) ties++;
    expected_residual = reading(f0_table[expected]);
    expected_requests = reading(f0_table[1]) >= 0 ? 7 : 6;
    if (code != expected) fail($sformatf("chose code %0d, nearest is %0d", code, expected));
    if (residual != expected_residual) fail($sformatf("residual %0d, meter reads %0d", residual, expected_residual));
    if (out_of_range != (magnitude(expected_residual) >= 127)) fail("out_of_range wrong");
    if (requests != expected_requests) fail($sformatf("%0d requests, expected %0d", requests, expected_requests));
  endtask

  task automatic stray_pulses(input int count);
    logic [5:0] code_before;
    logic done_before;
    code_before = code;
    done_before = done;
    repeat (count) begin
      repeat (random_below(MAX_DELAY) + 2) @(posedge clk);
      pulse(8'($random(seed)), 1'b0);
    end
    repeat (SETTLE_CYCLES + 10) @(posedge clk);
    #1;
    if (code != code_before || done != done_before || measure) fail("pulse without a request changed the state");
  endtask

  initial begin
    real step;
    int code_index;
    meter_mode_t faulty_mode;

    $timeformat(-9, 0, " ns", 0);
    if (dut.SETTLE_CYCLES != SETTLE_CYCLES) fail($sformatf("settle time is %0d cycles", dut.SETTLE_CYCLES));

    // model table
    for (int index = 0; index < 64; index++) begin
      table_code = 6'(index);
      #1;
      f0_table[index] = table_f0;
    end
    for (int index = 0; index < 63; index++)
      if (!(f0_table[index + 1] > f0_table[index])) begin
        fail($sformatf("model f0 not rising from code %0d to %0d", index, index + 1));
      end
    $display("model f0 %.0f Hz at code 0, %.0f Hz at code 32, %.0f Hz at code 63", f0_table[0], f0_table[32], f0_table[63]);

    // reset
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    #1;
    if (code != 6'd32 || measure || done) fail("reset state");
    monitor_on = 1'b1;

    // pulses before any start
    stray_pulses(3);
    if (code != 6'd32) fail("code moved before start");

    // both halves of every step
    for (int index = 0; index < 63; index++) begin
      step = f0_table[index + 1] - f0_table[index];
      run_search(f0_table[index] + 0.25 * step, NORMAL);
      run_search(f0_table[index] + 0.75 * step, NORMAL);
    end
    $display("steps done: %0d searches, %0d failures, %0d ties", searches, failures, ties);

    // just above the middle of every step, where the meter mostly reads both codes alike
    for (int index = 0; index < 63; index++)
      run_search(0.5 * (f0_table[index] + f0_table[index + 1]) * (1.0 + 0.05 * ERROR_LSB), NORMAL);
    $display("middles done: %0d failures, %0d ties", failures, ties);

    // beyond both ends
    run_search(0.5 * f0_table[0], NORMAL);
    run_search(0.99 * f0_table[0], NORMAL);
    run_search(f0_table[0], NORMAL);
    run_search(1.01 * f0_table[63], NORMAL);
    run_search(2.0 * f0_table[63], NORMAL);
    $display("ends done: %0d failures", failures);

    // handshake faults of the meter
    for (int mode_index = STALE; mode_index <= HELD; mode_index++) begin
      faulty_mode = meter_mode_t'(mode_index);
      for (int pick = 0; pick < 8; pick++) begin
        code_index = random_below(63);
        step = f0_table[code_index + 1] - f0_table[code_index];
        run_search(f0_table[code_index] + (pick % 2 ? 0.75 : 0.25) * step, faulty_mode);
      end
      run_search(0.5 * f0_table[0], faulty_mode);
      run_search(2.0 * f0_table[63], faulty_mode);
      $display("%s done: %0d failures", faulty_mode.name(), failures);
    end

    // pulses while done
    wait_meter_idle();
    mode = NORMAL;
    stray_pulses(3);
    if (!done) fail("done dropped by a pulse without a request");

    // start during a search, and start held high
    wait_meter_idle();
    target = f0_table[40];
    requests = 0;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (3 * SETTLE_CYCLES) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    wait_done();
    if (code != 6'd40) fail($sformatf("start during a search: chose %0d, nearest is 40", code));
    if (requests != 6) fail($sformatf("start during a search: %0d requests", requests));

    run_search(f0_table[17], NORMAL);
    wait_meter_idle();
    target = f0_table[50];
    requests = 0;
    start <= 1'b1;
    repeat (SEARCH_TIMEOUT) @(posedge clk);
    start <= 1'b0;
    #1;
    if (!done || code != 6'd50) fail("start held high: no single search to code 50");
    if (requests != 6) fail($sformatf("start held high: %0d requests", requests));

    $display("%0d searches, %0d quantisation ties", searches, ties);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
