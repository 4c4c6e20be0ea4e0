module coquad_model_tb;

  logic [5:0] code;
  real f0_hz, q, lp_offset_v, supply_a;

  coquad_model model (.code(code), .f0_hz(f0_hz), .q(q), .lp_offset_v(lp_offset_v), .supply_a(supply_a));

  // every code, one line each: code, f0 (Hz), Q, LP offset (V), supply current (A)
  initial begin
    #1;
    for (int index = 0; index < 64; index++) begin
      code = index;
      #1;
      $display("model %0d %.9e %.9e %.9e %.9e", code, f0_hz, q, lp_offset_v, supply_a);
    end
    $finish;
  end

endmodule
