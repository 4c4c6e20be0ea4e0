module coquad_trim #(
  // 10 us at 50 MHz. VG settles within 1 us at ss, 85 C, and the filter's own transient decays
  // with 2Q/w0, 0.23 us near 1 MHz
  parameter int SETTLE_CYCLES = 500
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  output logic [5:0]        code,
  output logic              measure,
  input  logic              error_valid,
  input  logic signed [7:0] f0_error,
  output logic              done,
  output logic signed [7:0] residual,
  output logic              out_of_range
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [5:0] RESET_CODE = 6'd32;
  localparam logic [7:0] SATURATED = 8'd127;

  typedef enum logic [1:0] {IDLE, SETTLE, REQUEST, CHOOSE} state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] settle_count;
  logic [2:0] trial_bit;
  logic zero_pass;

  logic start_previous;
  logic valid_previous;
  logic listening;

  logic have_low, have_high;
  logic [5:0] low_code, high_code;
  logic signed [7:0] low_error, high_error;

  // handshake
  logic start_edge, accepted, below;
  assign start_edge = start && !start_previous;
  assign below = f0_error[7];

  // only a rising edge after the meter could have seen the request answers it, so that a pulse
  // raised together with measure or a level held high is never taken
  assign accepted = measure && listening && error_valid && !valid_previous;

  // next trial of the search
  logic [5:0] trial_mask, kept_code;
  assign trial_mask = 6'b1 << trial_bit;
  assign kept_code = below ? code : code & ~trial_mask;

  // choice between the brackets
  logic [7:0] low_magnitude, high_magnitude;
  logic keep_low;
  assign low_magnitude = -low_error;
  assign high_magnitude = high_error;
  assign keep_low = have_low && (!have_high || low_magnitude <= high_magnitude);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_previous <= 1'b0;
      valid_previous <= 1'b0;
      listening <= 1'b0;
    end else begin
      start_previous <= start;
      valid_previous <= error_valid;
      listening <= measure && !accepted;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= RESET_CODE;
      measure <= 1'b0;
      done <= 1'b0;
      residual <= '0;
      out_of_range <= 1'b0;
      settle_count <= '0;
      trial_bit <= '0;
      zero_pass <= 1'b0;
      have_low <= 1'b0;
      have_high <= 1'b0;
      low_code <= '0;
      high_code <= '0;
      low_error <= '0;
      high_error <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            code <= RESET_CODE;
            trial_bit <= 3'd5;
            zero_pass <= 1'b0;
            have_low <= 1'b0;
            have_high <= 1'b0;
            done <= 1'b0;
            residual <= '0;
            out_of_range <= 1'b0;
            settle_count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (settle_count == 0) begin
            measure <= 1'b1;
            state <= REQUEST;
          end else begin
            settle_count <= settle_count - 1'b1;
          end
        end

        REQUEST: begin
          if (accepted) begin
            measure <= 1'b0;
            settle_count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);

            if (below) begin
              low_code <= code;
              low_error <= f0_error;
              have_low <= 1'b1;
            end else begin
              high_code <= code;
              high_error <= f0_error;
              have_high <= 1'b1;
            end

            // code 0 is never a trial, so it is measured when the search ends on it
            if (zero_pass) begin
              state <= CHOOSE;
            end else if (trial_bit != 0) begin
              code <= kept_code | (trial_mask >> 1);
              trial_bit <= trial_bit - 1'b1;
              state <= SETTLE;
            end else if (!have_low && !below) begin
              code <= '0;
              zero_pass <= 1'b1;
              state <= SETTLE;
            end else begin
              state <= CHOOSE;
            end
          end
        end

        CHOOSE: begin
          code <= keep_low ? low_code : high_code;
          residual <= keep_low ? low_error : high_error;
          out_of_range <= keep_low ? low_magnitude >= SATURATED : high_magnitude >= SATURATED;
          done <= 1'b1;
          state <= IDLE;
        end
      endcase
    end
  end

endmodule
