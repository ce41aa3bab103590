// Self-checking bench of the verchop model against the parameters in its files.
`timescale 1ns/1ps

// Icarus passes only literal strings to a child's parameters, hence macros for the two files.
`define VERCHOP_TB_PARAMS "tests/cases/model_params.txt"
`define VERCHOP_TB_NOISE_PARAMS "tests/cases/model_params_noise.txt"

module verchop_tb;

  localparam string PARAMS = `VERCHOP_TB_PARAMS;
  localparam string NOISE_PARAMS = `VERCHOP_TB_NOISE_PARAMS;

  localparam real PI = 3.141592653589793;
  localparam real ACTIVE_S = 99.9e-6;        // one phase high
  localparam real HALF_S = 100e-6;           // half chopping period
  localparam real SETTLE_NS = 2e6;
  localparam int AVERAGE_SAMPLES = 2000;     // 1 us apart, ten chopping periods
  localparam real GAIN_TOLERANCE_DB = 0.05;
  localparam real OFFSET_TOLERANCE_UV = 0.1;
  localparam real CORNER_TOLERANCE_DB = 0.3;
  localparam real NOISE_TOLERANCE = 0.1;
  localparam int NOISE_SAMPLES = 28000;      // 1 us apart

  // BENCH SIGNALS
  real inp, inn, outp, outn, ibias, vdd, vss;
  logic ph1, ph2, range;
  real quiet = 0.9, supply = 1.8, ground = 0.0, reference = 10e-6;
  real noisy_outp, noisy_outn;
  bit noise_done = 1'b0;

  verchop #(.STEP_NS(10.0), .PARAMS(`VERCHOP_TB_PARAMS)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ph1(ph1), .ph2(ph2), .range(range),
    .ibias(ibias), .vdd(vdd), .vss(vss)
  );

  // The noise file sets the low-pass to 10 kHz, so that a 28 ms record holds enough independent
  // samples for a 10 percent check (about 1.7 percent rms scatter). A 50 ns step also checks the
  // noise variance at a step other than the usual one.
  verchop #(.STEP_NS(50.0), .PARAMS(`VERCHOP_TB_NOISE_PARAMS)) noisy (
    .inp(quiet), .inn(quiet), .outp(noisy_outp), .outn(noisy_outn), .ph1(ph1), .ph2(ph2),
    .range(1'b1), .ibias(reference), .vdd(supply), .vss(ground)
  );

  // PHASES
  initial begin
    ph1 = 1'b0;
    ph2 = 1'b0;
    forever begin
      ph1 = 1'b1;
      #99_900;
      ph1 = 1'b0;
      #100;
      ph2 = 1'b1;
      #99_900;
      ph2 = 1'b0;
      #100;
    end
  end

  // CHECKS WITHOUT NOISE
  initial begin
    real level_zero, level_plus, level_minus, gain, expected, offset_uv, amplitude, ratio_db;
    real high_gain;

    vdd = 1.8;
    vss = 0.0;
    ibias = 10e-6;
    range = 1'b1;
    apply(0.0);

    // high-range gain and offset
    plateau(0.0, level_zero);
    plateau(40e-6, level_plus);
    plateau(-40e-6, level_minus);
    high_gain = (level_plus - level_minus) / 80e-6;
    expected = (level(PARAMS, 1'b1, 40e-6) - level(PARAMS, 1'b1, -40e-6)) / 80e-6;
    $display("verchop_tb: high-range gain %.4f dB, expected %.4f dB (%.4f dB before settling loss)",
             decibels(high_gain), decibels(expected),
             decibels(value(PARAMS, "fe_gain") * value(PARAMS, "vga_gain_high")));
    check_gain("high-range gain", high_gain, expected);

    offset_uv = 1e6 * level_zero / chopped_gain(PARAMS, 1'b1);
    $display("verchop_tb: residual offset %.4f uV, expected %.4f uV", offset_uv, value(PARAMS, "offset_uv"));
    if (!(abs(offset_uv - value(PARAMS, "offset_uv")) <= OFFSET_TOLERANCE_UV))
      $fatal(1, "verchop_tb: residual offset %.4f uV is off by more than %.1f uV", offset_uv, OFFSET_TOLERANCE_UV);

    // sine at lp_hz against the plateau gain
    sine_response(20e-6, value(PARAMS, "lp_hz"), amplitude);
    ratio_db = decibels(amplitude / (20e-6 * high_gain));
    $display("verchop_tb: response at lp_hz %.4f dB, expected -3.01 dB", ratio_db);
    if (!(abs(ratio_db + 3.0103) <= CORNER_TOLERANCE_DB))
      $fatal(1, "verchop_tb: response at lp_hz is %.4f dB, not -3 dB +- %.1f dB", ratio_db, CORNER_TOLERANCE_DB);

    // low range, then back to the high range
    range = 1'b0;
    plateau(400e-6, level_plus);
    plateau(-400e-6, level_minus);
    gain = (level_plus - level_minus) / 800e-6;
    expected = (level(PARAMS, 1'b0, 400e-6) - level(PARAMS, 1'b0, -400e-6)) / 800e-6;
    $display("verchop_tb: low-range gain %.4f dB, expected %.4f dB", decibels(gain), decibels(expected));
    check_gain("low-range gain", gain, expected);

    range = 1'b1;
    plateau(40e-6, level_plus);
    expected = level(PARAMS, 1'b1, 40e-6);
    $display("verchop_tb: high range again, +40 uV gives %.6f V, expected %.6f V", level_plus, expected);
    check_gain("high-range level after the low range", level_plus, expected);

    // supply and bias
    vdd = 1.4;
    #1000;
    check_at_vss("vdd 1.4 V");
    vdd = 1.55;
    vss = 0.1;
    #1000;
    check_at_vss("vdd 1.55 V over vss 0.1 V");
    vdd = 1.8;
    vss = 0.0;
    ibias = 2e-6;
    #1000;
    check_at_vss("ibias 2 uA");
    apply(0.0);
    ibias = 10e-6;
    #1000;
    if (!(abs(outp - outn) < 1e-3 && abs(0.5 * (outp + outn) - value(PARAMS, "out_cm_v")) < 1e-9))
      $fatal(1, "verchop_tb: after power returns the output is %g V at common mode %g V, not a cleared state",
             outp - outn, 0.5 * (outp + outn));
    $display("verchop_tb: outputs at vss without supply or bias, state cleared");

    wait (noise_done);
    $display("verchop_tb PASS");
    $finish(0);
  end

  // CHECK WITH NOISE
  initial begin
    real sum, square_sum, mean, rms, density, bandwidth;
    sum = 0.0;
    square_sum = 0.0;
    #1_000_000;
    for (int i = 0; i < NOISE_SAMPLES; i++) begin
      #1000;
      sum += number(noisy_outp - noisy_outn);
      square_sum += (noisy_outp - noisy_outn) * (noisy_outp - noisy_outn);
    end
    mean = sum / NOISE_SAMPLES;
    rms = $sqrt(square_sum / NOISE_SAMPLES - mean * mean);
    bandwidth = PI / 2.0 * value(NOISE_PARAMS, "lp_hz");
    density = 1e9 * rms / chopped_gain(NOISE_PARAMS, 1'b1) / $sqrt(bandwidth);
    $display("verchop_tb: quiet output %.4f mV rms, %.3f nV/rtHz at the input over %.0f Hz, expected %.3f",
             1e3 * rms, density, bandwidth, value(NOISE_PARAMS, "noise_nv"));
    if (!(abs(density / value(NOISE_PARAMS, "noise_nv") - 1.0) <= NOISE_TOLERANCE))
      $fatal(1, "verchop_tb: input noise %.3f nV/rtHz is more than 10 percent from %.3f",
             density, value(NOISE_PARAMS, "noise_nv"));
    noise_done = 1'b1;
  end

  // STIMULUS AND AVERAGES
  task automatic apply(real vd);
    inp = 0.9 + 0.5 * vd;
    inn = 0.9 - 0.5 * vd;
  endtask

  // Settles, then averages over whole chopping periods.
  task automatic plateau(input real vd, output real mean);
    real sum;
    apply(vd);
    #(SETTLE_NS);
    sum = 0.0;
    for (int i = 0; i < AVERAGE_SAMPLES; i++) begin
      #1000;
      sum += number(outp - outn);
    end
    mean = sum / AVERAGE_SAMPLES;
  endtask

  // Peak output of a sine, from its sine and cosine sums over whole periods after 3 ms.
  task automatic sine_response(input real peak, input real frequency, output real amplitude);
    int settle_ticks, samples;
    real in_phase, quadrature, t, v;
    settle_ticks = 30_000;
    samples = int'(3.0 / frequency * 1e6);
    in_phase = 0.0;
    quadrature = 0.0;
    for (int tick = 0; tick < settle_ticks + 10 * samples; tick++) begin
      t = tick * 100e-9;
      if (tick >= settle_ticks && tick % 10 == 0) begin
        v = number(outp - outn);
        in_phase += v * $sin(2.0 * PI * frequency * t);
        quadrature += v * $cos(2.0 * PI * frequency * t);
      end
      apply(peak * $sin(2.0 * PI * frequency * t));
      #100;
    end
    amplitude = 2.0 / samples * $sqrt(in_phase * in_phase + quadrature * quadrature);
  endtask

  // EXPECTED VALUES
  // A settled square loses the area of each transition, the sum of the pole time constants, in
  // every active half period, and each high-pass droops by tanh(x)/x over it.
  function automatic real loss(string file, bit high);
    string vga;
    real lag;
    vga = high ? "high" : "low";
    lag = 1.0 / (2.0 * PI * value(file, "fe_bw_hz")) + 1.0 / (2.0 * PI * value(file, {"vga_bw_", vga, "_hz"}));
    return (1.0 - 2.0 * lag / ACTIVE_S) * droop(value(file, "fe_hp_hz")) * droop(value(file, {"vga_hp_", vga, "_hz"}));
  endfunction

  function automatic real droop(real corner_hz);
    real x;
    x = HALF_S * PI * corner_hz;
    return $tanh(x) / x;
  endfunction

  function automatic real linear_gain(string file, bit high);
    return value(file, "fe_gain") * value(file, high ? "vga_gain_high" : "vga_gain_low");
  endfunction

  function automatic real chopped_gain(string file, bit high);
    return linear_gain(file, high) * loss(file, high);
  endfunction

  // Plateau level for an input vd, with the offset and the range's output curve.
  function automatic real level(string file, bit high, real vd);
    string vga;
    real u, a3, a5, umax, y, slope;
    vga = high ? "high" : "low";
    u = linear_gain(file, high) * (vd + 1e-6 * value(file, "offset_uv"));
    a3 = value(file, {"nl_", vga, "_a3"});
    a5 = value(file, {"nl_", vga, "_a5"});
    umax = value(file, {"nl_", vga, "_umax_v"});
    if (abs(u) <= umax) begin
      y = u + a3 * u * u * u + a5 * u * u * u * u * u;
    end else begin
      slope = 1.0 + 3.0 * a3 * umax * umax + 5.0 * a5 * umax * umax * umax * umax;
      if (slope < 0.0) slope = 0.0;
      y = umax + a3 * umax * umax * umax + a5 * umax * umax * umax * umax * umax + slope * (abs(u) - umax);
      if (u < 0.0) y = -y;
    end
    return y * loss(file, high);
  endfunction

  function automatic real value(string file, string key);
    int handle;
    string line, name;
    real number;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "verchop_tb: cannot read %s", file);
    while ($fgets(line, handle) != 0) begin
      if ($sscanf(line, "%s %f", name, number) == 2 && name == key) begin
        $fclose(handle);
        return number;
      end
    end
    $fclose(handle);
    $fatal(1, "verchop_tb: %s has no %s", file, key);
    return 0.0;
  endfunction

  // HELPERS
  task automatic check_gain(string what, real measured, real expected);
    if (!(measured > 0.0 && abs(decibels(measured / expected)) <= GAIN_TOLERANCE_DB))
      $fatal(1, "verchop_tb: %s %g is not within %.2f dB of %g", what, measured, GAIN_TOLERANCE_DB, expected);
  endtask

  task automatic check_at_vss(string what);
    if (outp != vss || outn != vss)
      $fatal(1, "verchop_tb: with %s the outputs are %g V and %g V, not at vss %g V", what, outp, outn, vss);
  endtask

  function automatic real number(real x);
    if (!(x - x == 0.0)) $fatal(1, "verchop_tb: an output is not a number at %0t", $time);
    return x;
  endfunction

  function automatic real abs(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real decibels(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

endmodule
