module coquad_model (
  input  logic [5:0] code,
  output real        f0_hz,
  output real        q,
  output real        lp_offset_v,
  output real        supply_a
);

  localparam real PI = 3.14159265358979;
  localparam real GRID_START_V = 0.95;
  localparam real GRID_STEP_V = 0.01;
  localparam int GRID_POINTS = 71;
  localparam int PARAMETER_COUNT = 36 + 64 + 2 * GRID_POINTS;

  // Built-in values are those of the model bench at tt, 2026-12-25 (.ci/run on a clean clone, the model bench and its block decks),
  // with coquad_int1 extracted from its layout. Written by model/set_defaults.py. Every one is replaced at time 0
  // when +model_params=FILE names a file of "name value" lines, as the model bench writes it.

  // corner
  real ibias_a = 1.000000e-05;              // A, corner bias current, drawn from VDD

  // tuning DAC (dac deck)
  real dac_a = -2.559920e-09;               // A, VDD current
  real dac_vg_v [0:63] = '{          // V, gate voltage at each code
    1.000020e+00, 1.034180e+00, 1.068350e+00, 1.102510e+00, 1.136670e+00, 1.170840e+00,
    1.205000e+00, 1.207930e+00, 1.210920e+00, 1.213980e+00, 1.217100e+00, 1.220290e+00,
    1.223560e+00, 1.226890e+00, 1.230290e+00, 1.233760e+00, 1.237320e+00, 1.240950e+00,
    1.244660e+00, 1.248450e+00, 1.252320e+00, 1.256280e+00, 1.260320e+00, 1.264450e+00,
    1.268660e+00, 1.272970e+00, 1.277370e+00, 1.281870e+00, 1.286460e+00, 1.291160e+00,
    1.295950e+00, 1.300860e+00, 1.305860e+00, 1.310980e+00, 1.316200e+00, 1.321540e+00,
    1.327000e+00, 1.332570e+00, 1.338270e+00, 1.344090e+00, 1.350030e+00, 1.356110e+00,
    1.362310e+00, 1.368660e+00, 1.375130e+00, 1.381750e+00, 1.388520e+00, 1.395420e+00,
    1.402480e+00, 1.409700e+00, 1.417060e+00, 1.424590e+00, 1.432280e+00, 1.440140e+00,
    1.448170e+00, 1.456370e+00, 1.464760e+00, 1.473320e+00, 1.482070e+00, 1.491000e+00,
    1.518250e+00, 1.545500e+00, 1.572750e+00, 1.600000e+00
  };

  // triode pairs, conductance on a gate-voltage grid (triode deck)
  real g1_s [0:GRID_POINTS - 1] = '{  // S, R1
    3.151128e-07, 4.068678e-07, 5.211466e-07, 6.619367e-07, 8.334369e-07, 1.039918e-06,
    1.285551e-06, 1.574209e-06, 1.909264e-06, 2.293396e-06, 2.728439e-06, 3.215279e-06,
    3.753815e-06, 4.342992e-06, 4.980889e-06, 5.664854e-06, 6.391664e-06, 7.157709e-06,
    7.959153e-06, 8.792089e-06, 9.652674e-06, 1.053722e-05, 1.144228e-05, 1.236467e-05,
    1.330154e-05, 1.425031e-05, 1.520875e-05, 1.617487e-05, 1.714697e-05, 1.812361e-05,
    1.910352e-05, 2.008564e-05, 2.106908e-05, 2.205307e-05, 2.303696e-05, 2.402022e-05,
    2.500238e-05, 2.598305e-05, 2.696189e-05, 2.793862e-05, 2.891299e-05, 2.988479e-05,
    3.085382e-05, 3.181992e-05, 3.278293e-05, 3.374272e-05, 3.469917e-05, 3.565216e-05,
    3.660159e-05, 3.754734e-05, 3.848933e-05, 3.942747e-05, 4.036167e-05, 4.129184e-05,
    4.221791e-05, 4.313980e-05, 4.405742e-05, 4.497071e-05, 4.587960e-05, 4.678401e-05,
    4.768388e-05, 4.857914e-05, 4.946973e-05, 5.035557e-05, 5.123662e-05, 5.211282e-05,
    5.298409e-05, 5.385040e-05, 5.471167e-05, 5.556787e-05, 5.641894e-05
  };
  real g2_s [0:GRID_POINTS - 1] = '{  // S, R2
    2.474286e-07, 3.180931e-07, 4.056276e-07, 5.128611e-07, 6.427303e-07, 7.981407e-07,
    9.818599e-07, 1.196362e-06, 1.443687e-06, 1.725330e-06, 2.042136e-06, 2.394278e-06,
    2.781248e-06, 3.201913e-06, 3.654601e-06, 4.137207e-06, 4.647322e-06, 5.182344e-06,
    5.739597e-06, 6.316424e-06, 6.910260e-06, 7.518692e-06, 8.139492e-06, 8.770641e-06,
    9.410333e-06, 1.005698e-05, 1.070918e-05, 1.136574e-05, 1.202563e-05, 1.268796e-05,
    1.335198e-05, 1.401708e-05, 1.468270e-05, 1.534840e-05, 1.601381e-05, 1.667861e-05,
    1.734252e-05, 1.800533e-05, 1.866682e-05, 1.932685e-05, 1.998526e-05, 2.064192e-05,
    2.129673e-05, 2.194959e-05, 2.260041e-05, 2.324911e-05, 2.389561e-05, 2.453984e-05,
    2.518174e-05, 2.582124e-05, 2.645829e-05, 2.709283e-05, 2.772481e-05, 2.835417e-05,
    2.898086e-05, 2.960482e-05, 3.022602e-05, 3.084440e-05, 3.145992e-05, 3.207253e-05,
    3.268219e-05, 3.328885e-05, 3.389247e-05, 3.449301e-05, 3.509043e-05, 3.568469e-05,
    3.627575e-05, 3.686357e-05, 3.744812e-05, 3.802935e-05, 3.860725e-05
  };

  // conveyors (conveyor deck): X gain and its lag, which grows with the resistor's conductance,
  // Z copy ratio and its lag, conductance and capacitance on X that the copy conveys
  real x1_gain = 9.959798e-01;              // 1, X against the feedback inputs YB and YC
  real x1_lag_s = 1.097768e-08;             // s, at zero load
  real x1_lag_load_s_per_s = 8.556550e-05;  // s/S, added lag per siemens of triode conductance
  real x1_lag2_s2 = -4.009285e-18;           // s^2, second-order term of the X response
  real z1_copy = 9.868820e-01;              // 1, Z current against X follower current
  real z1_copy_lag_s = 2.110420e-08;        // s
  real z1_copy_lag2_s2 = 4.394994e-17;      // s^2
  real x1_conductance_s = 2.324403e-07;     // S, per side
  real x1_capacitance_f = 7.262332e-13;     // F, per side, buffer input and wire included
  real x2_gain = 9.961477e-01;              // 1, X against YA
  real x2_lag_s = 9.196554e-09;             // s
  real x2_lag_load_s_per_s = 7.309143e-05;  // s/S
  real x2_lag2_s2 = -3.347204e-17;           // s^2
  real z2_copy = 9.818929e-01;              // 1
  real z2_copy_lag_s = 1.734723e-08;        // s
  real z2_copy_lag2_s2 = 1.499745e-16;      // s^2
  real x2_conductance_s = 4.612971e-07;     // S
  real x2_capacitance_f = 2.421106e-13;     // F

  // Z nodes, per side: MIM units and wire from the netlist, devices from the conveyor deck
  real z1_resistance_ohm = 2.663124e+06;    // ohm, conveyor output
  real c1_mim_f = 5.000000e-12;             // F, MIM units from the netlist, unit from the conveyor deck
  real c1_wire_f = 4.640996e-13;            // F, capacitors on the node in the netlists
  real c1_device_f = 2.448740e-13;          // F, gates and junctions on the node (conveyor deck)
  real z2_resistance_ohm = 2.663342e+06;    // ohm
  real c2_mim_f = 1.000000e-11;             // F
  real c2_wire_f = 5.000000e-14;            // F
  real c2_device_f = 2.346316e-13;          // F
  real coupling_f = 3.989363e-13;           // F, YB to YC through the first conveyor's shared tail

  // offsets with every input at VCM (conveyor deck)
  real z1_offset_a = 7.608860e-16;          // A, differential Z current of the first conveyor
  real z2_offset_a = 9.702140e-18;          // A, of the second
  real lp_buffer_offset_v = 9.170980e-13;   // V, low-pass buffer, differential

  // block currents from VDD (conveyor deck)
  real int1_a = 2.072270e-04;               // A
  real int2_a = 2.072270e-04;               // A
  real buffer_a = 7.192500e-05;             // A, each of the high-pass and band-pass buffers
  real lp_buffer_a = 7.632930e-05;          // A, low-pass buffer

  int reloads = 0;

  // the outputs are first evaluated after the #0, once the block below waits on its events,
  // because a code applied at time 0 would otherwise leave them at 0 until it changes
  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) load(path);
    #0 reloads = reloads + 1;
  end

  task automatic load(input string path);
    integer file, fields, count, index;
    string name, digits;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "coquad_model: cannot open %s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields == 2) begin
        count = count + 1;
        digits = name.substr(name.len() - 2, name.len() - 1);
        index = digits.atoi();
        if (name.substr(0, 6) == "dac_vg_") begin
          if (name.len() != 9 || index > 63) $fatal(1, "coquad_model: %s: no code in %s", path, name);
          dac_vg_v[index] = value;
        end else if (name.substr(0, 4) == "g1_s_" || name.substr(0, 4) == "g2_s_") begin
          if (name.len() != 7 || index >= GRID_POINTS) $fatal(1, "coquad_model: %s: no grid point in %s", path, name);
          if (name.substr(1, 1) == "1") g1_s[index] = value;
          else g2_s[index] = value;
        end else begin
          if (name == "ibias_a") ibias_a = value;
          else if (name == "dac_a") dac_a = value;
          else if (name == "x1_gain") x1_gain = value;
          else if (name == "x1_lag_s") x1_lag_s = value;
          else if (name == "x1_lag_load_s_per_s") x1_lag_load_s_per_s = value;
          else if (name == "x1_lag2_s2") x1_lag2_s2 = value;
          else if (name == "z1_copy") z1_copy = value;
          else if (name == "z1_copy_lag_s") z1_copy_lag_s = value;
          else if (name == "z1_copy_lag2_s2") z1_copy_lag2_s2 = value;
          else if (name == "x1_conductance_s") x1_conductance_s = value;
          else if (name == "x1_capacitance_f") x1_capacitance_f = value;
          else if (name == "x2_gain") x2_gain = value;
          else if (name == "x2_lag_s") x2_lag_s = value;
          else if (name == "x2_lag_load_s_per_s") x2_lag_load_s_per_s = value;
          else if (name == "x2_lag2_s2") x2_lag2_s2 = value;
          else if (name == "z2_copy") z2_copy = value;
          else if (name == "z2_copy_lag_s") z2_copy_lag_s = value;
          else if (name == "z2_copy_lag2_s2") z2_copy_lag2_s2 = value;
          else if (name == "x2_conductance_s") x2_conductance_s = value;
          else if (name == "x2_capacitance_f") x2_capacitance_f = value;
          else if (name == "z1_resistance_ohm") z1_resistance_ohm = value;
          else if (name == "c1_mim_f") c1_mim_f = value;
          else if (name == "c1_wire_f") c1_wire_f = value;
          else if (name == "c1_device_f") c1_device_f = value;
          else if (name == "z2_resistance_ohm") z2_resistance_ohm = value;
          else if (name == "c2_mim_f") c2_mim_f = value;
          else if (name == "c2_wire_f") c2_wire_f = value;
          else if (name == "c2_device_f") c2_device_f = value;
          else if (name == "coupling_f") coupling_f = value;
          else if (name == "z1_offset_a") z1_offset_a = value;
          else if (name == "z2_offset_a") z2_offset_a = value;
          else if (name == "lp_buffer_offset_v") lp_buffer_offset_v = value;
          else if (name == "int1_a") int1_a = value;
          else if (name == "int2_a") int2_a = value;
          else if (name == "buffer_a") buffer_a = value;
          else if (name == "lp_buffer_a") lp_buffer_a = value;
          else $fatal(1, "coquad_model: %s: unknown parameter %s", path, name);
        end
      end else if (!$feof(file)) begin
        $fatal(1, "coquad_model: %s: line %0d is not a name and a number", path, count + 1);
      end
    end
    $fclose(file);
    if (count != PARAMETER_COUNT)
      $fatal(1, "coquad_model: %s: %0d values, %0d expected", path, count, PARAMETER_COUNT);
  endtask

  // complex arithmetic
  task automatic multiply(input real ar, input real ai, input real br, input real bi,
                          output real pr, output real pi);
    pr = ar * br - ai * bi;
    pi = ar * bi + ai * br;
  endtask

  task automatic divide(input real ar, input real ai, input real br, input real bi,
                        output real qr, output real qi);
    real norm;
    norm = br * br + bi * bi;
    qr = (ar * br + ai * bi) / norm;
    qi = (ai * br - ar * bi) / norm;
  endtask

  // triode pair conductance at a gate voltage, log-linear between grid points
  function automatic real triode_conductance(input int pair, input real vg);
    real position, share, low, high;
    int index;
    position = (vg - GRID_START_V) / GRID_STEP_V;
    index = int'($floor(position));
    if (index < 0) index = 0;
    if (index > GRID_POINTS - 2) index = GRID_POINTS - 2;
    share = position - index;
    low = pair == 1 ? g1_s[index] : g2_s[index];
    high = pair == 1 ? g1_s[index + 1] : g2_s[index + 1];
    return $exp((1.0 - share) * $ln(low) + share * $ln(high));
  endfunction

  // Z current per X voltage through one conveyor:
  //   gain/(1 + s (lag + lag_load G) + s^2 lag2) * copy (2 G + Gx + s Cx)/(1 + s copy_lag + s^2 copy_lag2)
  task automatic conveyor(input real sr, input real si, input real g,
                          input real gain, input real lag, input real lag_load, input real lag2,
                          input real copy, input real copy_lag, input real copy_lag2,
                          input real gx, input real cx, output real tr, output real ti);
    real s2r, s2i, delay, nr, ni, xr, xi, zr, zi, dr, di;
    multiply(sr, si, sr, si, s2r, s2i);
    delay = lag + lag_load * g;
    nr = gain * copy * (2.0 * g + gx + sr * cx);
    ni = gain * copy * si * cx;
    xr = 1.0 + sr * delay + s2r * lag2;
    xi = si * delay + s2i * lag2;
    zr = 1.0 + sr * copy_lag + s2r * copy_lag2;
    zi = si * copy_lag + s2i * copy_lag2;
    multiply(xr, xi, zr, zi, dr, di);
    divide(nr, ni, dr, di, tr, ti);
  endtask

  // D(s) = (s(C1 + Cf) + G1)(s(C2 + Cf) + G2) - (s Cf)^2 + s Cf B + A (s C2 + G2) + A B,
  // the determinant of the node equations of Z1 and Z2, per side, with no input:
  //   (s C1 + G1) BP + s Cf (BP + LP) = -A (BP + LP)
  //   (s C2 + G2) LP + s Cf (BP + LP) = B BP
  task automatic characteristic(input real sr, input real si, input real g1, input real g2,
                                output real dr, output real di);
    real c1, c2, ar, ai, br, bi, tr, ti;
    c1 = c1_mim_f + c1_wire_f + c1_device_f;
    c2 = c2_mim_f + c2_wire_f + c2_device_f;
    conveyor(sr, si, g1, x1_gain, x1_lag_s, x1_lag_load_s_per_s, x1_lag2_s2, z1_copy, z1_copy_lag_s,
             z1_copy_lag2_s2, x1_conductance_s, x1_capacitance_f, ar, ai);
    conveyor(sr, si, g2, x2_gain, x2_lag_s, x2_lag_load_s_per_s, x2_lag2_s2, z2_copy, z2_copy_lag_s,
             z2_copy_lag2_s2, x2_conductance_s, x2_capacitance_f, br, bi);
    multiply(sr * (c1 + coupling_f) + 1.0 / z1_resistance_ohm, si * (c1 + coupling_f),
             sr * (c2 + coupling_f) + 1.0 / z2_resistance_ohm, si * (c2 + coupling_f), dr, di);
    multiply(sr * coupling_f, si * coupling_f, sr * coupling_f, si * coupling_f, tr, ti);
    dr = dr - tr;
    di = di - ti;
    multiply(sr * coupling_f, si * coupling_f, br, bi, tr, ti);
    dr = dr + tr;
    di = di + ti;
    multiply(ar, ai, sr * c2 + 1.0 / z2_resistance_ohm, si * c2, tr, ti);
    dr = dr + tr;
    di = di + ti;
    multiply(ar, ai, br, bi, tr, ti);
    dr = dr + tr;
    di = di + ti;
  endtask

  // dominant pole pair of D(s), by secant steps from the ideal biquad
  task automatic pole_pair(input real g1, input real g2, output real w0, output real quality);
    real c1, c2, a0, b0, w_ideal, q_ideal, s0r, s0i, s1r, s1i, d0r, d0i, d1r, d1i;
    real stepr, stepi, slope_r, slope_i;
    int iteration;
    c1 = c1_mim_f + c1_wire_f + c1_device_f;
    c2 = c2_mim_f + c2_wire_f + c2_device_f;
    a0 = x1_gain * z1_copy * (2.0 * g1 + x1_conductance_s);
    b0 = x2_gain * z2_copy * (2.0 * g2 + x2_conductance_s);
    w_ideal = $sqrt(a0 * b0 / (c1 * c2));
    q_ideal = w_ideal * c1 / a0;
    // start on a complex pair even where the ideal Q is below 0.5
    if (q_ideal <= 0.5) q_ideal = 0.51;
    s0r = -w_ideal / (2.0 * q_ideal);
    s0i = w_ideal * $sqrt(1.0 - 1.0 / (4.0 * q_ideal * q_ideal));
    s1r = 1.01 * s0r;
    s1i = 1.01 * s0i;
    characteristic(s0r, s0i, g1, g2, d0r, d0i);
    characteristic(s1r, s1i, g1, g2, d1r, d1i);
    w0 = -1.0;
    quality = -1.0;
    for (iteration = 0; iteration < 100; iteration++) begin
      divide(s1r - s0r, s1i - s0i, d1r - d0r, d1i - d0i, slope_r, slope_i);
      multiply(d1r, d1i, slope_r, slope_i, stepr, stepi);
      s0r = s1r;
      s0i = s1i;
      d0r = d1r;
      d0i = d1i;
      s1r = s1r - stepr;
      s1i = s1i - stepi;
      characteristic(s1r, s1i, g1, g2, d1r, d1i);
      if (stepr * stepr + stepi * stepi < 1e-24 * (s1r * s1r + s1i * s1i)) begin
        w0 = $sqrt(s1r * s1r + s1i * s1i);
        quality = s1r < 0.0 ? w0 / (-2.0 * s1r) : -1.0;
        break;
      end
    end
  endtask

  // outputs follow the code with no delay
  always @(code or reloads) begin
    real vg, g1, g2, w0, quality, a0, b0, g1z, g2z, det, lp;
    vg = dac_vg_v[code];
    g1 = triode_conductance(1, vg);
    g2 = triode_conductance(2, vg);
    pole_pair(g1, g2, w0, quality);
    if (w0 <= 0.0) $error("coquad_model: no pole pair at code %0d", code);
    f0_hz = w0 > 0.0 ? w0 / (2.0 * PI) : -1.0;
    q = quality;

    // DC: (G1 + A0) BP + A0 LP = I1, -B0 BP + G2 LP = I2
    a0 = x1_gain * z1_copy * (2.0 * g1 + x1_conductance_s);
    b0 = x2_gain * z2_copy * (2.0 * g2 + x2_conductance_s);
    g1z = 1.0 / z1_resistance_ohm;
    g2z = 1.0 / z2_resistance_ohm;
    det = (g1z + a0) * g2z + a0 * b0;
    lp = ((g1z + a0) * z2_offset_a + b0 * z1_offset_a) / det;
    lp_offset_v = lp + lp_buffer_offset_v;

    supply_a = int1_a + int2_a + 2.0 * buffer_a + lp_buffer_a + dac_a + ibias_a;
  end

endmodule
