// Timed real-number model of the verchop chain for chip-level simulation.
`timescale 1ns/1ps

module verchop #(
  parameter real STEP_NS = 10.0,
  parameter string PARAMS = "",
  parameter string PLUSARG_PREFIX = "verchop_"
) (
  input real inp,
  input real inn,
  output real outp,
  output real outn,
  input logic ph1,
  input logic ph2,
  input logic range,
  input real ibias,
  input real vdd,
  input real vss
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = STEP_NS * 1e-9;
  localparam int KEYS = 21;

  // Icarus and Verilator regroup a product of a constant and several variables in different
  // ways, so such products are split into statements to keep both records identical.

  // PARAMETERS
  real fe_gain, fe_bw_hz, fe_hp_hz;
  real vga_gain_high, vga_bw_high_hz, vga_hp_high_hz;
  real vga_gain_low, vga_bw_low_hz, vga_hp_low_hz;
  real nl_high_a3, nl_high_a5, nl_high_umax_v;
  real nl_low_a3, nl_low_a5, nl_low_umax_v;
  real lp_hz, out_cm_v, noise_nv, offset_uv, seed, noise_on;

  // STEP COEFFICIENTS
  real fe_hp_coef, fe_lp_coef, lp_coef, noise_sigma;
  real vga_hp_coef_high, vga_lp_coef_high, vga_hp_coef_low, vga_lp_coef_low;

  // STATE
  real chopped, fe_hp_state, fe_lp_state, vga_hp_state, vga_lp_state, lp_state;
  real vin, sign, shaped, square;
  longint unsigned noise_state;
  real spare;
  bit spare_ready;

  // SELECTED RANGE
  logic selected;
  real vga_gain, vga_hp_coef, vga_lp_coef, a3, a5, umax;

  initial begin
    outp = 0.0;
    outn = 0.0;
    load_parameters();
    clear_state();
    select_range(1'b1);

    // Steps fall half a step off the time grid, so that inputs driven on the grid are read
    // without a race against the driver.
    #(STEP_NS / 2.0);
    forever begin
      if (!(vdd - vss >= 1.5 && ibias >= 5e-6)) begin
        clear_state();
        outp = vss;
        outn = vss;
      end else begin
        if (range !== selected) select_range(range);

        // Unless one phase alone is high, the chopper holds its input side and the demodulator
        // stays open, so the low-pass keeps its state.
        if (ph1 === 1'b1 && ph2 === 1'b0) sign = 1.0;
        else if (ph2 === 1'b1 && ph1 === 1'b0) sign = -1.0;
        else sign = 0.0;

        if (sign != 0.0) begin
          vin = inp - inn + offset_uv * 1e-6;
          if (noise_on != 0.0) vin = vin + noise_sigma * gaussian();
          chopped = sign * vin;
        end

        fe_hp_state = fe_hp_state + fe_hp_coef * (chopped - fe_hp_state);
        fe_lp_state = fe_lp_state + fe_lp_coef * (fe_gain * (chopped - fe_hp_state) - fe_lp_state);
        vga_hp_state = vga_hp_state + vga_hp_coef * (fe_lp_state - vga_hp_state);
        vga_lp_state = vga_lp_state + vga_lp_coef * (vga_gain * (fe_lp_state - vga_hp_state) - vga_lp_state);

        if (vga_lp_state > umax || vga_lp_state < -umax) begin
          shaped = bend_outside(vga_lp_state);
        end else begin
          square = vga_lp_state * vga_lp_state;
          shaped = vga_lp_state * (1.0 + square * (a3 + a5 * square));
        end

        if (sign != 0.0) lp_state = lp_state + lp_coef * (sign * shaped - lp_state);

        outp = out_cm_v + 0.5 * lp_state;
        outn = out_cm_v - 0.5 * lp_state;
      end

      if (!(outp - outp == 0.0 && outn - outn == 0.0))
        $fatal(1, "verchop: output is not a number at %0t (outp %g, outn %g)", $time, outp, outn);
      #(STEP_NS);
    end
  end

  task automatic clear_state();
    chopped = 0.0;
    fe_hp_state = 0.0;
    fe_lp_state = 0.0;
    vga_hp_state = 0.0;
    vga_lp_state = 0.0;
    lp_state = 0.0;
  endtask

  task automatic select_range(logic high);
    selected = high;
    if (high === 1'b1) begin
      vga_gain = vga_gain_high;
      vga_hp_coef = vga_hp_coef_high;
      vga_lp_coef = vga_lp_coef_high;
      a3 = nl_high_a3;
      a5 = nl_high_a5;
      umax = nl_high_umax_v;
    end else begin
      vga_gain = vga_gain_low;
      vga_hp_coef = vga_hp_coef_low;
      vga_lp_coef = vga_lp_coef_low;
      a3 = nl_low_a3;
      a5 = nl_low_a5;
      umax = nl_low_umax_v;
    end
  endtask

  // STATIC NONLINEARITY
  // Beyond +-umax the curve goes on with its value and slope there, the slope floored at zero.
  function automatic real bend_outside(real u);
    real limit, slope, y;
    limit = umax * umax;
    slope = a5 * limit;
    slope = 1.0 + limit * (3.0 * a3 + 5.0 * slope);
    if (slope < 0.0) slope = 0.0;
    y = umax * (1.0 + limit * (a3 + a5 * limit)) + slope * ((u < 0.0 ? -u : u) - umax);
    return u < 0.0 ? -y : y;
  endfunction

  function automatic bit finite(real x);
    return x - x == 0.0;
  endfunction

  // NOISE
  // xorshift64* and Box-Muller, so that every simulator draws the same numbers.
  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return real'(((noise_state * 64'd2685821657736338717) >> 11) + 64'd1) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // PARAMETER FILE
  task automatic load_parameters();
    string file, line, key, word;
    int handle, words, number, index;
    real value;
    real values[KEYS];
    bit [KEYS-1:0] seen;

    file = PARAMS;
    if (file == "" && !$value$plusargs({PLUSARG_PREFIX, "params=%s"}, file))
      $fatal(1, "verchop: no parameter file (parameter PARAMS or +%sparams=FILE)", PLUSARG_PREFIX);
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "verchop: cannot read parameter file %s", file);

    seen = '0;
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      split(line, key, word, words);
      if (words == 0 || key[0] == "#") continue;
      if (words != 2 || !is_number(word))
        $fatal(1, "verchop: %s line %0d is not 'key number': %s", file, number, line);
      value = word.atoreal();
      if (!finite(value)) $fatal(1, "verchop: %s line %0d: %s is out of range", file, number, word);

      index = 0;
      while (index < KEYS && key_name(index) != key) index++;
      if (index == KEYS) $fatal(1, "verchop: %s line %0d: unknown key %s", file, number, key);
      if (seen[index]) $fatal(1, "verchop: %s line %0d: %s given twice", file, number, key);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(handle);
    for (index = 0; index < KEYS; index++)
      if (!seen[index]) $fatal(1, "verchop: %s has no %s", file, key_name(index));

    fe_gain = values[0];
    fe_bw_hz = values[1];
    fe_hp_hz = values[2];
    vga_gain_high = values[3];
    vga_bw_high_hz = values[4];
    vga_hp_high_hz = values[5];
    vga_gain_low = values[6];
    vga_bw_low_hz = values[7];
    vga_hp_low_hz = values[8];
    nl_high_a3 = values[9];
    nl_high_a5 = values[10];
    nl_high_umax_v = values[11];
    nl_low_a3 = values[12];
    nl_low_a5 = values[13];
    nl_low_umax_v = values[14];
    lp_hz = values[15];
    out_cm_v = values[16];
    noise_nv = values[17];
    offset_uv = values[18];
    seed = values[19];
    noise_on = values[20];

    if ($value$plusargs({PLUSARG_PREFIX, "noise=%s"}, word)) begin
      if (word != "0" && word != "1") $fatal(1, "verchop: +%snoise=%s is not 0 or 1", PLUSARG_PREFIX, word);
      noise_on = word.atoreal();
    end
    if ($value$plusargs({PLUSARG_PREFIX, "seed=%s"}, word)) begin
      if (!is_number(word)) $fatal(1, "verchop: +%sseed=%s is not a number", PLUSARG_PREFIX, word);
      seed = word.atoreal();
    end

    if (fe_bw_hz <= 0.0 || fe_hp_hz <= 0.0 || vga_bw_high_hz <= 0.0 || vga_hp_high_hz <= 0.0
        || vga_bw_low_hz <= 0.0 || vga_hp_low_hz <= 0.0 || lp_hz <= 0.0)
      $fatal(1, "verchop: %s: every corner frequency must be positive", file);
    if (nl_high_umax_v <= 0.0 || nl_low_umax_v <= 0.0)
      $fatal(1, "verchop: %s: umax must be positive", file);
    if (noise_nv < 0.0) $fatal(1, "verchop: %s: noise_nv is negative", file);
    if (noise_on != 0.0 && noise_on != 1.0) $fatal(1, "verchop: noise_on is %g, not 0 or 1", noise_on);
    if (!(seed >= 0.0 && seed <= 9007199254740992.0 && seed == real'(longint'(seed))))
      $fatal(1, "verchop: seed %g is not a whole number from 0 to 2^53", seed);

    fe_hp_coef = coefficient(fe_hp_hz);
    fe_lp_coef = coefficient(fe_bw_hz);
    vga_hp_coef_high = coefficient(vga_hp_high_hz);
    vga_lp_coef_high = coefficient(vga_bw_high_hz);
    vga_hp_coef_low = coefficient(vga_hp_low_hz);
    vga_lp_coef_low = coefficient(vga_bw_low_hz);
    lp_coef = coefficient(lp_hz);

    // White noise of one-sided density e over the Nyquist band 1/(2 STEP) has variance e^2/(2 STEP).
    noise_sigma = noise_nv * 1e-9;
    noise_sigma = noise_sigma / $sqrt(2.0 * STEP_S);
    noise_state = splitmix(longint'(seed));
    spare_ready = 1'b0;
  endtask

  function automatic string key_name(int index);
    case (index)
      0: return "fe_gain";
      1: return "fe_bw_hz";
      2: return "fe_hp_hz";
      3: return "vga_gain_high";
      4: return "vga_bw_high_hz";
      5: return "vga_hp_high_hz";
      6: return "vga_gain_low";
      7: return "vga_bw_low_hz";
      8: return "vga_hp_low_hz";
      9: return "nl_high_a3";
      10: return "nl_high_a5";
      11: return "nl_high_umax_v";
      12: return "nl_low_a3";
      13: return "nl_low_a5";
      14: return "nl_low_umax_v";
      15: return "lp_hz";
      16: return "out_cm_v";
      17: return "noise_nv";
      18: return "offset_uv";
      19: return "seed";
      20: return "noise_on";
      default: return "";
    endcase
  endfunction

  // Exact step of a first-order section, stable for corners far above 1/STEP.
  function automatic real coefficient(real corner_hz);
    real rate;
    rate = 2.0 * PI * corner_hz;
    return 1.0 - $exp(-rate * STEP_S);
  endfunction

  function automatic longint unsigned splitmix(longint unsigned x);
    x += 64'h9E3779B97F4A7C15;
    x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
    x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
    x ^= x >> 31;
    return (x == 0) ? 64'd1 : x;
  endfunction

  // LINE PARSING
  task automatic split(input string line, output string first, output string second,
                       output int words);
    int i, start;
    string token;
    words = 0;
    first = "";
    second = "";
    i = 0;
    while (i < line.len()) begin
      if (is_space(line[i])) begin
        i++;
        continue;
      end
      start = i;
      while (i < line.len() && !is_space(line[i])) i++;
      token = line.substr(start, i - 1);
      if (words == 0) first = token;
      else if (words == 1) second = token;
      words++;
    end
  endtask

  // Character codes, since Icarus reads the escape "\r" as a plain r.
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Accepts [sign] digits [. digits] [e [sign] digits], the form atoreal reads in full.
  function automatic bit is_number(string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

endmodule
