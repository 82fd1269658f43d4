// Real-number model of the mongmrc channel filter, two Active-Gm-RC sections in their in-circuit equations.
module mongmrc #(parameter bit RUN = 1);

  // TIME BASE
  localparam real STEP = 100e-12;           // RK4 step
  localparam int  DECIMATION = 20;          // steps per stored sample
  localparam int  SAMPLES = 6000;           // 12 us of impulse response
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS, as read from the file
  real source_ohm;                          // signal source, per side
  real load_ohm, load_f;                    // macro load and output wiring, per side
  real mid_f;                               // wiring between the sections, per side
  real r_ohm;                               // R1 = R2
  real sense_ohm;                           // CMFB sense resistor, per side
  real r_end_f;                             // R1 and R2 end capacitance to substrate
  real x_wire_f;                            // wiring at each op-amp input
  real gm1_s[1:2];                          // stage 1 into an AC short
  real c1_f[1:2][0:15];                     // C1 bank, single-ended equivalent
  real c1_ohm[1:2][0:15];                   // its switch resistance, series equivalent
  real cc_f[1:2][0:7];                      // Miller bank, per side
  real cin_f[1:2][0:7];                     // op-amp input, single-ended
  real a0[1:2][0:7];                        // DC gain
  real gm2_s[1:2][0:7];                     // stage 2, from the open-circuit gain in band
  real zo_ohm[1:2][0:7];                    // output resistance in band
  real ro_ohm[1:2][0:7];                    // output resistance at DC
  real pole_hz[1:2][0:7];                   // stage-2 pole, unloaded
  real zero_s[1:2][0:7];                    // Miller zero time constant, positive in the right half plane

  // FIGURES of the last response
  real g0_db, f3db_hz, peaking_db, atten_4mhz_db, gain_700k_db;

  function automatic bit bad(input real value);
    return value != value || value > 1e30 || value < -1e30;
  endfunction

  // PARAMETER FILE

  task automatic clear_parameters();
    real unknown;
    unknown = 0.0 / 0.0;
    source_ohm = unknown; load_ohm = unknown; load_f = unknown; mid_f = unknown;
    r_ohm = unknown; sense_ohm = unknown; r_end_f = unknown; x_wire_f = unknown;
    for (int s = 1; s <= 2; s++) begin
      gm1_s[s] = unknown;
      for (int c = 0; c < 16; c++) begin
        c1_f[s][c] = unknown;
        c1_ohm[s][c] = unknown;
      end
      for (int c = 0; c < 8; c++) begin
        cc_f[s][c] = unknown; cin_f[s][c] = unknown; a0[s][c] = unknown; gm2_s[s][c] = unknown; zo_ohm[s][c] = unknown;
        ro_ohm[s][c] = unknown; pole_hz[s][c] = unknown; zero_s[s][c] = unknown;
      end
    end
  endtask

  // A name given twice is an error, since a file assembled from two runs
  // would otherwise pass silently. Icarus mishandles an inout argument that
  // is an element of a two-dimensional array, so the old value goes in and
  // the new one comes back.
  function automatic real fresh(input real old, input real value, input string name);
    if (old == old) $fatal(1, "parameter %s given twice", name);
    return value;
  endfunction

  task automatic store(input string name, input real value, output bit known);
    known = 1;
    if (name == "source_ohm") source_ohm = fresh(source_ohm, value, name);
    else if (name == "load_ohm") load_ohm = fresh(load_ohm, value, name);
    else if (name == "load_f") load_f = fresh(load_f, value, name);
    else if (name == "mid_f") mid_f = fresh(mid_f, value, name);
    else if (name == "r_ohm") r_ohm = fresh(r_ohm, value, name);
    else if (name == "sense_ohm") sense_ohm = fresh(sense_ohm, value, name);
    else if (name == "r_end_f") r_end_f = fresh(r_end_f, value, name);
    else if (name == "x_wire_f") x_wire_f = fresh(x_wire_f, value, name);
    else begin
      known = 0;
      for (int s = 1; s <= 2; s++) begin
        if (name == $sformatf("s%0d.gm1_s", s)) begin gm1_s[s] = fresh(gm1_s[s], value, name); known = 1; end
        for (int c = 0; c < 16; c++) begin
          if (name == $sformatf("s%0d.c1_f.%0d", s, c)) begin c1_f[s][c] = fresh(c1_f[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.c1_ohm.%0d", s, c)) begin c1_ohm[s][c] = fresh(c1_ohm[s][c], value, name); known = 1; end
        end
        for (int c = 0; c < 8; c++) begin
          if (name == $sformatf("s%0d.cc_f.%0d", s, c)) begin cc_f[s][c] = fresh(cc_f[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.cin_f.%0d", s, c)) begin cin_f[s][c] = fresh(cin_f[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.a0.%0d", s, c)) begin a0[s][c] = fresh(a0[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.gm2_s.%0d", s, c)) begin gm2_s[s][c] = fresh(gm2_s[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.zo_ohm.%0d", s, c)) begin zo_ohm[s][c] = fresh(zo_ohm[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.ro_ohm.%0d", s, c)) begin ro_ohm[s][c] = fresh(ro_ohm[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.pole_hz.%0d", s, c)) begin pole_hz[s][c] = fresh(pole_hz[s][c], value, name); known = 1; end
          if (name == $sformatf("s%0d.zero_s.%0d", s, c)) begin zero_s[s][c] = fresh(zero_s[s][c], value, name); known = 1; end
        end
      end
    end
  endtask

  task automatic require(input real value, input string name, input real low);
    if (bad(value)) $fatal(1, "parameter %s is missing or not a number", name);
    if (value < low) $fatal(1, "parameter %s = %g is below %g", name, value, low);
  endtask

  task automatic load(input string file);
    int channel, count, number;
    string line, name, extra;
    real value;
    bit known;
    clear_parameters();
    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "cannot open parameter file %s", file);
    number = 0;
    while ($fgets(line, channel)) begin
      number++;
      name = "";
      count = $sscanf(line, "%s %g %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "%s line %0d is not a name and a number: %s", file, number, line);
      if (bad(value)) $fatal(1, "%s line %0d: %s is not a finite number", file, number, name);
      store(name, value, known);
      if (!known) $fatal(1, "%s line %0d: unknown parameter %s", file, number, name);
    end
    $fclose(channel);

    require(source_ohm, "source_ohm", 0.0);
    require(load_ohm, "load_ohm", 1e-3);
    require(load_f, "load_f", 0.0);
    require(mid_f, "mid_f", 0.0);
    require(r_ohm, "r_ohm", 1e-3);
    require(sense_ohm, "sense_ohm", 1e-3);
    require(r_end_f, "r_end_f", 0.0);
    require(x_wire_f, "x_wire_f", 0.0);
    for (int s = 1; s <= 2; s++) begin
      require(gm1_s[s], $sformatf("s%0d.gm1_s", s), 1e-12);
      for (int c = 0; c < 16; c++) begin
        require(c1_f[s][c], $sformatf("s%0d.c1_f.%0d", s, c), 1e-18);
        require(c1_ohm[s][c], $sformatf("s%0d.c1_ohm.%0d", s, c), 0.0);
      end
      for (int c = 0; c < 8; c++) begin
        require(cc_f[s][c], $sformatf("s%0d.cc_f.%0d", s, c), 1e-18);
        require(cin_f[s][c], $sformatf("s%0d.cin_f.%0d", s, c), 0.0);
        require(a0[s][c], $sformatf("s%0d.a0.%0d", s, c), 1.0);
        require(gm2_s[s][c], $sformatf("s%0d.gm2_s.%0d", s, c), 1e-12);
        require(zo_ohm[s][c], $sformatf("s%0d.zo_ohm.%0d", s, c), 1e-6);
        require(ro_ohm[s][c], $sformatf("s%0d.ro_ohm.%0d", s, c), zo_ohm[s][c]);
        require(pole_hz[s][c], $sformatf("s%0d.pole_hz.%0d", s, c), 1.0);
        require(zero_s[s][c], $sformatf("s%0d.zero_s.%0d", s, c), -1.0);
      end
    end
  endtask

  // SECTION CONSTANTS at the codes in hand
  real c1_cap[1:2], c1_rsw[1:2];            // C1 branch of node x, folded
  real gm1[1:2], cc[1:2], share[1:2], leak[1:2], zero[1:2], rise[1:2], drive[1:2];
  real zo[1:2], k[1:2], c_out[1:2];
  real g_source, g_r, g_sense, g_load;

  // Node x also carries the op-amp input, the resistor ends and wiring. They
  // are folded into the C1 branch as one series R-C with the same admittance
  // at 1 MHz, since as a node of its own x would hold a time constant (the
  // switch resistance times that capacitance) of a few picoseconds.
  //
  // Stage 2 passes gm2*Zo of the Miller node's swing to its open-circuit
  // output, and the leak of the Miller node sets the DC gain. The output
  // resistance rises from Zo in band to ro at DC with the op-amp's own
  // gain, Zo(s) = Zo + A(s)*(ro - Zo)/A0, so the output current times
  // (ro - Zo)/A0 is added to the op-amp's input. Without it the gain at
  // 1 kHz would be off by up to 0.15 dB at the hot corners.
  //
  // The unloaded stage-2 pole is the op-amp's output capacitance against
  // Zo, so that capacitance is placed on the output node, where the load
  // moves the pole as it does in circuit.
  task automatic select(input int tc1, input int tcc);
    real w, shunt, a, y_re, y_im, size;
    w = 2.0 * PI * 1e6;
    g_source = 1.0 / (source_ohm + r_ohm);
    g_r = 1.0 / r_ohm;
    g_sense = 1.0 / sense_ohm;
    g_load = 1.0 / load_ohm;
    for (int s = 1; s <= 2; s++) begin
      shunt = cin_f[s][tcc] + 2.0 * r_end_f + x_wire_f;
      a = w * c1_ohm[s][tc1] * c1_f[s][tc1];
      y_re = w * c1_f[s][tc1] * a / (1.0 + a * a);
      y_im = w * c1_f[s][tc1] / (1.0 + a * a) + w * shunt;
      size = y_re * y_re + y_im * y_im;
      c1_cap[s] = size / (w * y_im);
      c1_rsw[s] = y_re / size;
      gm1[s] = gm1_s[s];
      cc[s] = cc_f[s][tcc];
      share[s] = gm2_s[s][tcc] * zo_ohm[s][tcc];
      if (share[s] > 1.0) $fatal(1, "section %0d: gm2*Zo of %g exceeds 1", s, share[s]);
      leak[s] = gm1[s] * share[s] / a0[s][tcc];
      zero[s] = zero_s[s][tcc];
      rise[s] = (ro_ohm[s][tcc] - zo_ohm[s][tcc]) / a0[s][tcc];
      zo[s] = zo_ohm[s][tcc];
      c_out[s] = 1.0 / (2.0 * PI * pole_hz[s][tcc] * zo[s]);
    end
    c_out[1] += mid_f;
    c_out[2] += load_f;
    k[1] = 1.0 + zo[1] * (2.0 * g_r + g_sense);
    k[2] = 1.0 + zo[2] * (g_r + g_load + g_sense);

    // The step must resolve the fastest time constant that the state holds.
    for (int s = 1; s <= 2; s++) begin
      drive[s] = zo[s] - share[s] * zero[s] * gm1[s] * rise[s] / cc[s];
      if (drive[s] < 0.5 * zo[s])
        $fatal(1, "section %0d: Miller zero of %g s leaves no output resistance", s, zero[s]);
      if (zo[s] * c_out[s] / k[s] < STEP)
        $fatal(1, "section %0d: output time constant %g s is shorter than the %g s step", s, zo[s] * c_out[s] / k[s], STEP);
    end
    prepare();
  endtask

  // IN-CIRCUIT EQUATIONS
  // Each op-amp is a Thevenin source ve behind Zo. Its output current flows
  // into R2 (towards vx), into the next stage, the sense pair and the output
  // capacitance, so C*Zo*dvo/dt = ve + Zo*(sum of G*v at the far ends) -
  // k*vo, with k = 1 + Zo*sum(G). Node x holds no state of its own, so
  // vx = a + b*(driving output) + d*(own output) follows from the state.
  real x_c1[1:2], x_source, x_in[1:2], x_own[1:2];
  real c1_source, c1_in[1:2], c1_own[1:2], c1_self[1:2];

  task automatic prepare();
    real den[1:2];
    den[1] = 1.0 + c1_rsw[1] * (g_source + g_r);
    den[2] = 1.0 + c1_rsw[2] * 2.0 * g_r;
    x_source = c1_rsw[1] * g_source / den[1];
    c1_source = g_source / (den[1] * c1_cap[1]);
    c1_self[1] = (g_source + g_r) / (den[1] * c1_cap[1]);
    c1_self[2] = 2.0 * g_r / (den[2] * c1_cap[2]);
    for (int s = 1; s <= 2; s++) begin
      x_c1[s] = 1.0 / den[s];
      x_own[s] = c1_rsw[s] * g_r / den[s];
      c1_own[s] = g_r / (den[s] * c1_cap[s]);
    end
    x_in[1] = 0.0;
    x_in[2] = x_own[2];
    c1_in[1] = 0.0;
    c1_in[2] = c1_own[2];
  endtask

  real d_c1_1, d_miller_1, d_out_1, d_c1_2, d_miller_2, d_out_2;

  task automatic slopes(input real source, input real c1_1, input real miller_1, input real out_1,
                        input real c1_2, input real miller_2, input real out_2);
    real vx1, vx2, ve1, ve2, io1, io2;

    // x nodes
    vx1 = x_c1[1] * c1_1 + x_source * source + x_own[1] * out_1;
    vx2 = x_c1[2] * c1_2 + x_in[2] * out_1 + x_own[2] * out_2;

    // C1 branches
    d_c1_1 = c1_source * source + c1_own[1] * out_1 - c1_self[1] * c1_1;
    d_c1_2 = c1_in[2] * out_1 + c1_own[2] * out_2 - c1_self[2] * c1_2;

    // Miller integrators, and stage 2 with the Miller zero. The output
    // current io enters the integrator through the rise of Zo, and io
    // depends on the integrator through the zero, so io is solved first.
    d_miller_1 = (-gm1[1] * vx1 - leak[1] * miller_1) / cc[1];
    d_miller_2 = (-gm1[2] * vx2 - leak[2] * miller_2) / cc[2];
    io1 = (share[1] * (miller_1 - zero[1] * d_miller_1) - out_1) / drive[1];
    io2 = (share[2] * (miller_2 - zero[2] * d_miller_2) - out_2) / drive[2];
    d_miller_1 -= gm1[1] * rise[1] * io1 / cc[1];
    d_miller_2 -= gm1[2] * rise[2] * io2 / cc[2];
    ve1 = share[1] * (miller_1 - zero[1] * d_miller_1);
    ve2 = share[2] * (miller_2 - zero[2] * d_miller_2);

    // outputs
    d_out_1 = (ve1 + zo[1] * g_r * (vx1 + vx2) - k[1] * out_1) / (zo[1] * c_out[1]);
    d_out_2 = (ve2 + zo[2] * g_r * vx2 - k[2] * out_2) / (zo[2] * c_out[2]);
  endtask

  // One RK4 step with the source held at u over the step.
  real c1_1, miller_1, out_1, c1_2, miller_2, out_2;

  task automatic advance(input real u);
    real h, a1, a2, a3, a4, a5, a6, b1, b2, b3, b4, b5, b6, c1, c2, c3, c4, c5, c6;
    h = 0.5 * STEP;
    slopes(u, c1_1, miller_1, out_1, c1_2, miller_2, out_2);
    a1 = d_c1_1; a2 = d_miller_1; a3 = d_out_1; a4 = d_c1_2; a5 = d_miller_2; a6 = d_out_2;
    slopes(u, c1_1 + h * a1, miller_1 + h * a2, out_1 + h * a3, c1_2 + h * a4, miller_2 + h * a5, out_2 + h * a6);
    b1 = d_c1_1; b2 = d_miller_1; b3 = d_out_1; b4 = d_c1_2; b5 = d_miller_2; b6 = d_out_2;
    slopes(u, c1_1 + h * b1, miller_1 + h * b2, out_1 + h * b3, c1_2 + h * b4, miller_2 + h * b5, out_2 + h * b6);
    c1 = d_c1_1; c2 = d_miller_1; c3 = d_out_1; c4 = d_c1_2; c5 = d_miller_2; c6 = d_out_2;
    slopes(u, c1_1 + STEP * c1, miller_1 + STEP * c2, out_1 + STEP * c3,
           c1_2 + STEP * c4, miller_2 + STEP * c5, out_2 + STEP * c6);
    h = STEP / 6.0;
    c1_1 += h * (a1 + 2.0 * (b1 + c1) + d_c1_1);
    miller_1 += h * (a2 + 2.0 * (b2 + c2) + d_miller_1);
    out_1 += h * (a3 + 2.0 * (b3 + c3) + d_out_1);
    c1_2 += h * (a4 + 2.0 * (b4 + c4) + d_c1_2);
    miller_2 += h * (a5 + 2.0 * (b5 + c5) + d_miller_2);
    out_2 += h * (a6 + 2.0 * (b6 + c6) + d_out_2);
  endtask

  // IMPULSE RESPONSE
  // A unit-area pulse one step wide drives the input, and the differential
  // output is kept every DECIMATION steps. Its spectrum departs from an
  // impulse's by (w*STEP)^2/24, under 1e-7 in band.
  real response[0:SAMPLES-1];

  task automatic impulse();
    real peak, tail;
    c1_1 = 0.0; miller_1 = 0.0; out_1 = 0.0;
    c1_2 = 0.0; miller_2 = 0.0; out_2 = 0.0;
    peak = 0.0;
    tail = 0.0;
    for (int n = 0; n < SAMPLES; n++) begin
      response[n] = out_2;
      if (bad(out_2)) $fatal(1, "response is not a number at %g s", n * DECIMATION * STEP);
      if (out_2 > peak || -out_2 > peak) peak = (out_2 > 0.0) ? out_2 : -out_2;
      if (n >= SAMPLES - SAMPLES / 10 && (out_2 > tail || -out_2 > tail)) tail = (out_2 > 0.0) ? out_2 : -out_2;
      for (int i = 0; i < DECIMATION; i++)
        advance((n == 0 && i == 0) ? 1.0 / STEP : 0.0);
    end
    // A tail of 1e-4 of the peak leaves out about 1e-4 of the gain at the
    // lowest frequency, a hundredth of a percent on the corner.
    if (peak == 0.0 || tail > 1e-4 * peak)
      $fatal(1, "impulse response has not decayed: %g of its peak in the last tenth", tail / peak);
  endtask

  // Gain in dB at f, from the stored response by the trapezoid rule, which
  // is the plain sum here: the first sample is zero and the last is below
  // 1e-4 of the peak. The phasor turns by a fixed rotation per sample
  // instead of a sine per sample.
  function automatic real gain_db(input real f);
    real interval, re, im, c, s, cr, sr, t, y, magnitude;
    interval = STEP * DECIMATION;
    cr = $cos(2.0 * PI * f * interval);
    sr = -$sin(2.0 * PI * f * interval);
    c = 1.0;
    s = 0.0;
    re = 0.0;
    im = 0.0;
    for (int n = 1; n < SAMPLES; n++) begin
      t = c * cr - s * sr;
      s = s * cr + c * sr;
      c = t;
      y = response[n];
      re += y * c;
      im += y * s;
    end
    magnitude = interval * $sqrt(re * re + im * im);
    if (!(magnitude > 0.0)) $fatal(1, "no gain at %g Hz", f);
    return 20.0 * $log10(magnitude);
  endfunction

  // RESPONSE FIGURES
  // The same figures as the transistor sweep: gains on 40 points a decade
  // from 1 kHz to 10 MHz, the corner at the last fall through g0 - 3.01 dB,
  // refined by bisection in log frequency.
  task automatic respond(input int tc1, input int tcc);
    real level, f, f_low, f_high, g, g_prev, f_prev, peak, middle;
    bit found;
    select(tc1, tcc);
    impulse();
    g0_db = gain_db(1e3);
    level = g0_db - 10.0 * $log10(2.0);
    peak = g0_db;
    found = 0;
    g_prev = g0_db;
    f_prev = 1e3;
    for (int i = 1; i <= 160; i++) begin
      f = 1e3 * 10.0 ** (i / 40.0);
      g = gain_db(f);
      if (g > peak) peak = g;
      if (g_prev >= level && g < level) begin
        f_low = f_prev;
        f_high = f;
        found = 1;
      end
      g_prev = g;
      f_prev = f;
    end
    if (!found) $fatal(1, "no -3 dB crossing between 1 kHz and 10 MHz");
    for (int i = 0; i < 24; i++) begin
      middle = $sqrt(f_low * f_high);
      if (gain_db(middle) >= level) f_low = middle;
      else f_high = middle;
    end
    f3db_hz = $sqrt(f_low * f_high);
    peaking_db = peak - g0_db;
    atten_4mhz_db = g0_db - gain_db(4e6);
    gain_700k_db = gain_db(7e5) - g0_db;
    if (bad(g0_db) || bad(f3db_hz) || bad(peaking_db) || bad(atten_4mhz_db) || bad(gain_700k_db))
      $fatal(1, "a response figure is not a number");
  endtask

  // STANDALONE RUN
  // vvp mongmrc +params=FILE +tc1=N +tcc=N prints the figures as name = value.
  function automatic int code_argument(input string name, input int limit);
    string text, extra;
    int code;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "missing +%s=CODE", name);
    if ($sscanf(text, "%d%s", code, extra) != 1 || code < 0 || code > limit)
      $fatal(1, "+%s=%s is not a code from 0 to %0d", name, text, limit);
    return code;
  endfunction

  string parameter_file;
  int run_tc1, run_tcc;

  initial if (RUN) begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "missing +params=FILE");
    run_tc1 = code_argument("tc1", 15);
    run_tcc = code_argument("tcc", 7);
    load(parameter_file);
    respond(run_tc1, run_tcc);
    $display("g0_db = %.9g", g0_db);
    $display("f3db_hz = %.9g", f3db_hz);
    $display("peaking_db = %.9g", peaking_db);
    $display("atten_4mhz_db = %.9g", atten_4mhz_db);
    $display("gain_700k_db = %.9g", gain_700k_db);
    $finish;
  end

endmodule
