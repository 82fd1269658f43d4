// Self-checking testbench of the mongmrc model on an ideal 4th-order Butterworth filter.
module mongmrc_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real CORNER = 1e6;
  localparam real R = 8e3;
  localparam real GM1 = 1e-3;

  mongmrc #(.RUN(0)) model();

  int passed = 0;

  // IDEAL SECTIONS
  // With Zo near 0, a gain near infinity and no parasitics each section is
  // -1/(1 + 2s/wu + s^2*tau/wu), so wu = 2*Q*w0 and tau = 2*Q/w0 give the
  // Butterworth poles. C1 code 15 and Miller code 7 carry twice the values
  // of every other code, which halves the corner and keeps the shape.
  task automatic write_parameters(input string file);
    int channel;
    real q[1:2], w0, scale;
    q[1] = 1.0 / (2.0 * $cos(3.0 * PI / 8.0));
    q[2] = 1.0 / (2.0 * $cos(PI / 8.0));
    w0 = 2.0 * PI * CORNER;
    channel = $fopen(file, "w");
    if (channel == 0) $fatal(1, "cannot write %s", file);
    $fdisplay(channel, "# ideal Butterworth sections for the testbench");
    $fdisplay(channel, "source_ohm 0");
    $fdisplay(channel, "load_ohm 1e12");
    $fdisplay(channel, "load_f 0");
    $fdisplay(channel, "mid_f 0");
    $fdisplay(channel, "r_ohm %.17g", R);
    $fdisplay(channel, "sense_ohm 1e12");
    $fdisplay(channel, "r_end_f 0");
    $fdisplay(channel, "x_wire_f 0");
    for (int s = 1; s <= 2; s++) begin
      $fdisplay(channel, "s%0d.gm1_s %.17g", s, GM1);
      for (int c = 0; c < 16; c++) begin
        scale = (c == 15) ? 2.0 : 1.0;
        $fdisplay(channel, "s%0d.c1_f.%0d %.17g", s, c, scale * 2.0 * q[s] / (w0 * R));
        $fdisplay(channel, "s%0d.c1_ohm.%0d 0", s, c);
      end
      for (int c = 0; c < 8; c++) begin
        scale = (c == 7) ? 2.0 : 1.0;
        $fdisplay(channel, "s%0d.cc_f.%0d %.17g", s, c, scale * GM1 / (2.0 * q[s] * w0));
        $fdisplay(channel, "s%0d.cin_f.%0d 0", s, c);
        $fdisplay(channel, "s%0d.a0.%0d 1e12", s, c);
        $fdisplay(channel, "s%0d.gm2_s.%0d 1e3", s, c);
        $fdisplay(channel, "s%0d.zo_ohm.%0d 1e-3", s, c);
        $fdisplay(channel, "s%0d.ro_ohm.%0d 1", s, c);
        $fdisplay(channel, "s%0d.pole_hz.%0d 1.5e9", s, c);
        $fdisplay(channel, "s%0d.zero_s.%0d 0", s, c);
      end
    end
    $fclose(channel);
  endtask

  // CHECKS
  task automatic expect_near(input string what, input real value, input real target, input real tolerance);
    if (value != value) $fatal(1, "%s is not a number", what);
    if (value - target > tolerance || target - value > tolerance)
      $fatal(1, "%s = %.6g, expected %.6g within %.3g", what, value, target, tolerance);
    passed++;
  endtask

  task automatic check_response(input int tc1, input int tcc, input real corner);
    string at;
    at = $sformatf("tc1 %0d tcc %0d", tc1, tcc);
    model.respond(tc1, tcc);
    $display("%s: %.6g %.6g %.6g %.6g %.6g", at, model.g0_db, model.f3db_hz, model.peaking_db, model.gain_700k_db, model.atten_4mhz_db);
    expect_near({at, ": g0_db"}, model.g0_db, 0.0, 1e-3);
    expect_near({at, ": f3db_hz"}, model.f3db_hz, corner, 1e-3 * corner);
    expect_near({at, ": peaking_db"}, model.peaking_db, 0.0, 0.01);
    expect_near({at, ": gain_700k_db"}, model.gain_700k_db, -10.0 * $log10(1.0 + (7e5 / corner) ** 8), 0.01);
    expect_near({at, ": atten_4mhz_db"}, model.atten_4mhz_db, 10.0 * $log10(1.0 + (4e6 / corner) ** 8), 0.05);
  endtask

  initial begin
    write_parameters("mongmrc_tb_parameters.txt");
    model.load("mongmrc_tb_parameters.txt");
    check_response(7, 3, CORNER);
    check_response(15, 7, 0.5 * CORNER);
    $display("mongmrc_tb: %0d passed, 0 failed", passed);
    $finish;
  end

endmodule
