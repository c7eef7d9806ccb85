// Real-number model of the Hustel macro for chip simulations. The sequencer RTL sets
// one code for all four ways. Each way draws the fundamental current of its conducting
// cells, and when its drain swing reaches the cascode knee the current falls as the
// measured I-V curve says; the combiner then sums the four way currents into RFOUT.
// Every number comes from a parameter file (+params=FILE) written from block runs at
// one corner and one carrier frequency; without it the RF outputs stay at zero.
`timescale 1ns / 1ps

module hustel_model (
    input  logic            [5:0] amp,
    input  logic                  test,
    input  logic                  strobe,
    output logic [3:0]      [5:0] way_code,
    output logic            [4:0] sel,
    output logic                  disch,
    output real                   rfout_v,
    output real                   rfout_deg,
    output real                   pout_dbm,
    output real                   drain_ma,
    output real                   drain_eff_pct,
    output real                   atest_swing_v
);

  localparam int CELLS = 10;
  localparam int WAYS = 4;
  localparam int KNEE_POINTS = 64;
  localparam int ANGLES = 32;
  localparam int BISECTIONS = 32;
  localparam real PI = 3.14159265358979;

  // cells 0 to 2 binary (code bits 0 to 2), 3 to 9 unary (thermometer of bits 3 to 5)
  real cell_re[CELLS], cell_im[CELLS], cell_dc[CELLS];
  real zway_re[WAYS], zway_im[WAYS], tway_re[WAYS], tway_im[WAYS];
  real knee_v[KNEE_POINTS], knee_i[KNEE_POINTS];
  int knee_count;
  real vdrain, rload;
  bit loaded;
  real swing[WAYS];

  logic [5:0] code;

  hustel_seq seq (
      .amp   (amp),
      .test  (test),
      .strobe(strobe),
      .code  (code),
      .sel   (sel),
      .disch (disch)
  );

  // one code bus to every way
  assign way_code = {WAYS{code}};

  // parameter file, one "name index value" a line
  initial begin
    string path;
    logic [8*16-1:0] name;
    int handle, index, count;
    real value;
    loaded = 0;
    knee_count = 0;
    vdrain = 0.0;
    rload = 50.0;
    if ($value$plusargs("params=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "hustel_model: cannot open %s", path);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%s %d %f\n", name, index, value);
        if (count != 3) $fatal(1, "hustel_model: unreadable line in %s", path);
        if (index < 0 || index >= (name == "cell_re" || name == "cell_im" || name == "cell_dc" ? CELLS :
                                   name == "knee_v" || name == "knee_i" ? KNEE_POINTS : WAYS))
          $fatal(1, "hustel_model: index %0d of %0s out of range", index, name);
        case (name)
          "vdrain": vdrain = value;
          "rload": rload = value;
          "cell_re": cell_re[index] = value;
          "cell_im": cell_im[index] = value;
          "cell_dc": cell_dc[index] = value;
          "zway_re": zway_re[index] = value;
          "zway_im": zway_im[index] = value;
          "tway_re": tway_re[index] = value;
          "tway_im": tway_im[index] = value;
          "knee_v": begin
            knee_v[index] = value;
            if (index + 1 > knee_count) knee_count = index + 1;
          end
          "knee_i": knee_i[index] = value;
          "fcarrier": ;
          default: $fatal(1, "hustel_model: unknown parameter %s", name);
        endcase
      end
      $fclose(handle);
      if (knee_count < 2 || vdrain <= 0.0) $fatal(1, "hustel_model: %s lacks the knee or vdrain", path);
      for (int point = 1; point < knee_count; point++)
        if (knee_v[point] <= knee_v[point-1]) $fatal(1, "hustel_model: knee voltages do not rise in %s", path);
      loaded = 1;
    end
  end

  // on-side current against drain voltage, relative to its value at VDRAIN
  function automatic real knee(input real volts);
    if (volts <= knee_v[0]) return knee_i[0];
    for (int point = 1; point < knee_count; point++)
      if (volts <= knee_v[point])
        return knee_i[point-1] + (knee_i[point] - knee_i[point-1]) *
            (volts - knee_v[point-1]) / (knee_v[point] - knee_v[point-1]);
    return knee_i[knee_count-1];
  endfunction

  // Mean, in-phase and quadrature fundamental of the half-cycle current pulse of
  // the cells of one side, relative to a square pulse, while that side's drain
  // swings by amplitude about VDRAIN. The drain trough sits load_angle after the
  // middle of the pulse, so a reactive load clips the pulse unevenly and turns
  // the phase of its fundamental.
  task automatic pulse(input real amplitude, input real load_angle,
                       output real mean, output real in_phase, output real quadrature);
    real angle, current, square;
    mean = 0.0;
    in_phase = 0.0;
    quadrature = 0.0;
    square = 0.0;
    for (int step = 0; step < ANGLES; step++) begin
      angle = -PI / 2.0 + PI * (step + 0.5) / ANGLES;
      current = knee(vdrain - amplitude * $cos(angle + load_angle));
      mean += current / ANGLES;
      in_phase += current * $cos(angle);
      quadrature += current * $sin(angle);
      square += $cos(angle);
    end
    in_phase /= square;
    quadrature /= square;
  endtask

  // Drain amplitude A that solves A = A_linear * |share(A)|, by bisection
  task automatic drain_amplitude(input real linear, input real load_angle, output real amplitude);
    real low, high, middle, mean, in_phase, quadrature;
    low = 0.0;
    high = linear;
    for (int step = 0; step < BISECTIONS; step++) begin
      middle = (low + high) / 2.0;
      pulse(middle, load_angle, mean, in_phase, quadrature);
      if (middle < linear * $sqrt(in_phase ** 2 + quadrature ** 2)) low = middle;
      else high = middle;
    end
    amplitude = (low + high) / 2.0;
  endtask

  // four ways into RFOUT, and the swing of the way the mux picks (none for the replica)
  always @(code or sel or loaded) begin
    real current_re, current_im, current_dc, linear, load_angle;
    real mean, in_phase, quadrature, way_re, way_im;
    real out_re, out_im, supply;
    current_re = 0.0;
    current_im = 0.0;
    current_dc = 0.0;
    for (int slot = 0; slot < CELLS; slot++)
      if (slot < 3 ? code[slot] : code[5:3] >= slot - 2) begin
        current_re += cell_re[slot];
        current_im += cell_im[slot];
        current_dc += cell_dc[slot];
      end
    out_re = 0.0;
    out_im = 0.0;
    supply = 0.0;
    for (int way = 0; way < WAYS; way++) begin
      linear = $sqrt((zway_re[way] ** 2 + zway_im[way] ** 2) * (current_re ** 2 + current_im ** 2)) / 2.0;
      load_angle = $atan2(zway_im[way], zway_re[way]);
      if (loaded) begin
        drain_amplitude(linear, load_angle, swing[way]);
        pulse(swing[way], load_angle, mean, in_phase, quadrature);
      end else begin
        swing[way] = 0.0;
        mean = 0.0;
        in_phase = 1.0;
        quadrature = 0.0;
      end

      // way current: the cells' current turned by the clipped pulse, share in_phase - j quadrature
      way_re = current_re * in_phase + current_im * quadrature;
      way_im = current_im * in_phase - current_re * quadrature;
      out_re += tway_re[way] * way_re - tway_im[way] * way_im;
      out_im += tway_re[way] * way_im + tway_im[way] * way_re;
      supply += current_dc * mean;
    end
    rfout_v = $sqrt(out_re ** 2 + out_im ** 2);
    rfout_deg = $atan2(out_im, out_re) * 180.0 / PI;
    pout_dbm = rfout_v > 0.0 ? 10.0 * $log10(rfout_v ** 2 / (2.0 * rload) / 1e-3) : -999.0;
    drain_ma = supply * 1e3;
    drain_eff_pct = supply > 0.0 ? 100.0 * rfout_v ** 2 / (2.0 * rload) / (vdrain * supply) : 0.0;
    atest_swing_v = 0.0;
    for (int way = 0; way < WAYS; way++)
      if (sel[way]) atest_swing_v = swing[way];
  end

endmodule
