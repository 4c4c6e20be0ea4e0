`timescale 1ns / 1ps

module coquad_trim_reset_tb;

  localparam int TIMEOUT_CYCLES = 20000;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic error_valid;
  logic [7:0] f0_error;
  wire [5:0] code;
  wire measure, done, out_of_range;
  wire [7:0] residual;

  int failures = 0;
  bit checking = 1'b0;

  always #10 clk = ~clk;

  coquad_trim dut (
    .clk, .rst_n, .start, .code, .measure, .error_valid, .f0_error, .done, .residual, .out_of_range
  );

  task automatic check(input string when);
    if ($isunknown({code, measure, done, residual, out_of_range})) begin
      failures++;
      $display("FAIL %0t: unknown output %s: code %b measure %b done %b residual %b out_of_range %b",
               $time, when, code, measure, done, residual, out_of_range);
    end
  endtask

  task automatic check_reset_state(input string when);
    check(when);
    if (code !== 6'd32 || measure !== 1'b0 || done !== 1'b0 || residual !== 8'd0 || out_of_range !== 1'b0) begin
      failures++;
      $display("FAIL %0t: reset state %s: code %b measure %b done %b residual %b out_of_range %b",
               $time, when, code, measure, done, residual, out_of_range);
    end
  endtask

  always @(posedge clk) begin
    #1;
    if (checking) check("after a clock edge");
  end

  // one search against a meter whose data bus is unknown outside its valid pulse
  task automatic search();
    int cycles;
    start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    cycles = 0;
    while (!(done === 1'b1) && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
      if (measure === 1'b1) begin
        repeat (3) @(posedge clk);
        #1;
        error_valid = 1'b1;
        f0_error = code > 6'd21 ? 8'd12 : -8'sd9;
        @(posedge clk);
        #1;
        error_valid = 1'b0;
        f0_error = 'x;
      end
    end
    if (done !== 1'b1) begin
      failures++;
      $display("FAIL %0t: no done within %0d cycles", $time, TIMEOUT_CYCLES);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up with unknown inputs, reset asserted between edges
    rst_n = 1'bx;
    start = 1'bx;
    error_valid = 1'bx;
    f0_error = 'x;
    #25 rst_n = 1'b0;
    #1 check_reset_state("at reset");
    checking = 1'b1;

    repeat (3) @(posedge clk);
    #1;
    start = 1'b0;
    error_valid = 1'b0;
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 check_reset_state("idle after reset");

    search();

    // reset in the middle of a search
    start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    repeat (100) @(posedge clk);
    #5 rst_n = 1'b0;
    #1 check_reset_state("reset during a search");
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 check_reset_state("idle after the second reset");

    search();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
