// Drives one verchop model as the transistor chain bench does and writes its output record.
`timescale 1ns/1ps

module model_run #(
  parameter real STEP_NS = 10.0,
  parameter int DRIVE_STEPS = 10
);

  localparam real PI = 3.141592653589793;
  localparam longint PERIOD_PS = 200_000_000;
  localparam longint PHASE_PS = 99_900_000;
  localparam longint PLATEAU_PS = 64'd2_600_000_000;
  localparam longint DRIVE_PS = longint'(DRIVE_STEPS * STEP_NS * 1000.0);

  real inp, inn, outp, outn, ibias, vdd, vss, vd;
  logic ph1, ph2, range;

  verchop #(.STEP_NS(STEP_NS), .PLUSARG_PREFIX("")) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ph1(ph1), .ph2(ph2), .range(range),
    .ibias(ibias), .vdd(vdd), .vss(vss)
  );

  // RUN SETTINGS
  string mode, record;
  real amplitude, frequency, settle, sample_step;
  longint settle_ps;
  int samples;

  // RECORD LINE
  real sample_time, sample_vd, vout;
  int handle, sample_phase;

  assign vout = outp - outn;

  initial begin
    longint now_ps, time_ps;

    read_settings();
    vdd = 1.8;
    vss = 0.0;
    ibias = 10e-6;
    inp = 0.9;
    inn = 0.9;
    ph1 = 1'b0;
    ph2 = 1'b0;
    vd = 0.0;

    handle = $fopen(record, "w");
    if (handle == 0) $fatal(1, "model_run: cannot write %s", record);

    fork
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

      // The input moves every DRIVE_STEPS model steps, which nearly halves the run time of long
      // records. The staircase adds no harmonics and loses under 1e-6 of a 1 kHz sine.
      for (longint k = 0; ; k++) begin
        vd = vd_at(k * DRIVE_PS);
        inp = 0.9 + 0.5 * vd;
        inn = 0.9 - 0.5 * vd;
        #(DRIVE_STEPS * STEP_NS);
      end
    join_none

    // Each line is written at the end of its time slot, after any model step at that instant.
    now_ps = 0;
    for (int k = 0; k < samples; k++) begin
      time_ps = settle_ps + longint'(k * sample_step * 1e12);
      if (time_ps > now_ps) #((time_ps - now_ps) / 1000.0);
      now_ps = time_ps;
      sample_time = time_ps * 1e-12;
      sample_vd = vd_at(time_ps);
      sample_phase = (time_ps % PERIOD_PS < PHASE_PS) ? 1 : 0;
      $fstrobe(handle, "%.9e %.9e %.9e %0d", sample_time, vout, sample_vd, sample_phase);
    end
    #1;
    $fclose(handle);
    $finish;
  end

  function automatic real vd_at(longint t_ps);
    real seconds, angle;
    if (mode == "plateaus") begin
      if (t_ps < PLATEAU_PS) return 0.0;
      if (t_ps < 2 * PLATEAU_PS) return amplitude;
      return -amplitude;
    end
    if (mode == "sine" && t_ps >= settle_ps) begin
      // Icarus and Verilator group a longer product differently, so the angle comes in steps.
      seconds = (t_ps - settle_ps) * 1e-12;
      angle = 2.0 * PI * frequency;
      angle = angle * seconds;
      return amplitude * $sin(angle);
    end
    return 0.0;
  endfunction

  // PLUSARGS
  task automatic read_settings();
    string text;

    if (!$value$plusargs("params=%s", text)) $fatal(1, "model_run: no +params=FILE");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_run: no +record=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_run: no +mode=plateaus|sine|quiet");
    if (mode != "plateaus" && mode != "sine" && mode != "quiet")
      $fatal(1, "model_run: +mode=%s is not plateaus, sine or quiet", mode);
    if (!$value$plusargs("range=%s", text) || (text != "1" && text != "0"))
      $fatal(1, "model_run: +range must be 1 or 0");
    range = (text == "1");

    sample_step = number("sample_step");
    if (sample_step < 1e-12) $fatal(1, "model_run: +sample_step is under 1 ps");
    amplitude = 40e-6;
    settle = 0.0;
    settle_ps = 0;
    frequency = 0.0;

    if (mode == "plateaus") begin
      if ($test$plusargs("amplitude=")) amplitude = number("amplitude");
      samples = int'(3.0 * PLATEAU_PS * 1e-12 / sample_step) + 1;
    end else begin
      settle = number("settle");
      if (settle < 0.0) $fatal(1, "model_run: +settle is negative");
      settle_ps = longint'(settle * 1e12);
      if (!$value$plusargs("samples=%s", text) || !whole(text) || text.atoi() < 1)
        $fatal(1, "model_run: +samples=N is missing or not a positive whole number");
      samples = text.atoi();
    end
    if (mode == "sine") begin
      amplitude = number("amplitude");
      frequency = number("frequency");
    end
  endtask

  function automatic real number(string name);
    string text;
    bit digit;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model_run: no +%s=VALUE", name);
    digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digit = 1'b1;
      else if (text[i] != "." && text[i] != "e" && text[i] != "E" && text[i] != "+" && text[i] != "-")
        $fatal(1, "model_run: +%s=%s is not a number", name, text);
    end
    if (!digit) $fatal(1, "model_run: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic bit whole(string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

endmodule
