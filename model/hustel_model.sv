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

  // Fundamental (harmonic 1) and mean (harmonic 0) of the half-cycle current pulse
  // while the drain swings by amplitude about VDRAIN, both relative to a square pulse.
  function automatic real pulse_share(input real amplitude, input int harmonic);
    real sum, angle;
    sum = 0.0;
    for (int step = 0; step < ANGLES; step++) begin
      angle = -PI / 2.0 + PI * (step + 0.5) / ANGLES;
      sum += knee(vdrain - amplitude * $cos(angle)) * (harmonic == 1 ? $cos(angle) : 1.0);
    end
    return harmonic == 1 ? sum * PI / ANGLES / 2.0 : sum / ANGLES;
  endfunction

  // Drain amplitude A that solves A = A_linear * share(A), by bisection
  function automatic real drain_amplitude(input real linear);
    real low, high, middle;
    low = 0.0;
    high = linear;
    for (int step = 0; step < BISECTIONS; step++) begin
      middle = (low + high) / 2.0;
      if (middle < linear * pulse_share(middle, 1)) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // four ways into RFOUT, and the swing of the way the mux picks (none for the replica)
  always @(code or sel or loaded) begin
    real current_re, current_im, current_dc, linear, share;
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
      swing[way] = loaded ? drain_amplitude(linear) : 0.0;
      share = linear > 0.0 ? swing[way] / linear : 1.0;
      out_re += share * (tway_re[way] * current_re - tway_im[way] * current_im);
      out_im += share * (tway_re[way] * current_im + tway_im[way] * current_re);
      supply += current_dc * (loaded ? pulse_share(swing[way], 0) : 0.0);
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
