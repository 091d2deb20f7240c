// Real-number model of the Cowbalo LNA from its 50 ohm pin to outp and outn.
`timescale 1fs / 1fs

package cowbalo_lna_text;

  typedef string words_t[$];

  function automatic bit is_blank(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_blank(text[first])) first++;
    while (last >= first && is_blank(text[last])) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic words_t split(string text);
    words_t words;
    int first = -1;
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || is_blank(text[index])) begin
        if (first >= 0) words.push_back(text.substr(first, index - 1));
        first = -1;
      end else if (first < 0) begin
        first = index;
      end
    end
    return words;
  endfunction

  // Decimal numbers only, since $sscanf's %f takes "1.0.0" and "--1" without complaint.
  function automatic bit is_number(string text);
    int index = 0;
    int digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    for (int index = 0; index < text.len(); index++)
      if (!is_digit(text[index])) return 0;
    return 1;
  endfunction

  function automatic longint count_of(string text);
    longint value = 0;
    for (int index = 0; index < text.len(); index++)
      value = 10 * value + longint'(text[index]) - 48;
    return value;
  endfunction

  function automatic bit is_finite(real value);
    return value - value == 0.0;
  endfunction

endpackage


module cowbalo_lna #(
  parameter real STEP_S = 15.625e-12
) (
  input  wire [127:0] source,  // {$realtobits(emf_v), $realtobits(source_ohm)}
  output wire [191:0] pins     // {$realtobits(v_pin), $realtobits(v_outp), $realtobits(v_outn)}
);

  import cowbalo_lna_text::*;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_FS = STEP_S * 1.0e15;

  // FILE PARAMETERS
  real pin_conductance_s;
  real pin_capacitance_f;
  real gain_p;
  real pole_p_hz;
  real gain_n;
  real pole_n_hz;
  real zero_n_hz;
  real delay_p_hz;
  real delay_n_hz;
  real noise_v_rthz;
  real noise_zero_hz;
  real a3_per_v2;

  real imbalance_db;  // 20 log10(gain_p / gain_n), outp over outn at low frequency

  // SECTIONS
  // Every one-pole section is the exact solution for an input that is linear across
  // each step: y[k] = decay y[k-1] + now x[k] + last x[k-1], decay = exp(-w T). It
  // has no phase error and takes any corner, also above fs/2, and its gain falls
  // short of the analog one by a factor of about 1 - (pi f T)^2 / 3, which is
  // 0.007 dB at 1 GHz and 64 GS/s.
  typedef enum bit [1:0] {PIN, OUTP, OUTN} section_t;

  // The coefficients are kept in plain arrays because Verilator 5.032 turns the
  // reals of a struct into integers.
  real decay[3];
  real now[3];
  real last[3];

  // The all-pass sections are bilinear, y[k] = c x[k] + x[k-1] - c y[k-1], so
  // that their gain stays exactly one. Their phase is that of a frequency higher
  // by a factor of about 1 + (pi f T)^2 / 3, 0.01 degrees more lag at 1 GHz.
  real all_pass_p;  // c = (wa - 2/T) / (wa + 2/T) of outp
  real all_pass_n;

  real pin_source_ohm;  // the source resistance that the PIN section was made for
  real pin_divider;     // 1 / (1 + R_s G_in)
  real zero_share;      // pole_n_hz / zero_n_hz
  real v_limit;         // |v| of the cubic's extremum

  // NOISE
  bit              noise_on;
  longint unsigned noise_state;
  real             noise_sigma;  // noise_v_rthz sqrt(fs / 2)
  real             white;
  real             white_last;
  real             noise_v;

  // STATE
  real emf_v;
  real source_ohm;
  real divided;
  real divided_last;
  real u;
  real u_last;
  real outn_pole;
  real outp_minimum;   // the outputs ahead of their all-pass sections
  real outn_minimum;
  real outp_minimum_last;
  real outn_minimum_last;
  real v_pin;
  real v_outp;
  real v_outn;

  assign pins = {$realtobits(v_pin), $realtobits(v_outp), $realtobits(v_outn)};

  function automatic void make_lag(section_t section, real corner_hz);
    real wt = 2.0 * PI * corner_hz * STEP_S;
    real slope;
    decay[section] = $exp(-wt);
    slope = (1.0 - decay[section]) / wt;
    now[section] = 1.0 - slope;
    last[section] = slope - decay[section];
  endfunction

  function automatic real lagged(section_t section, real output_last, real input_now, real input_last);
    return decay[section] * output_last + now[section] * input_now + last[section] * input_last;
  endfunction

  function automatic real all_pass_coefficient(real corner_hz);
    real wa = 2.0 * PI * corner_hz;
    return (wa - 2.0 / STEP_S) / (wa + 2.0 / STEP_S);
  endfunction

  // PIN
  // C_in dv/dt = (e + n - v) / R_s - G_in v is a divider 1 / (1 + R_s G_in) followed by
  // a pole at (1 + R_s G_in) / (2 pi R_s C_in). C_in = 0 leaves the divider alone.
  function automatic void make_pin(real resistance);
    if (!is_finite(resistance) || resistance <= 0.0)
      $fatal(1, "cowbalo_lna: source resistance %g ohm, it must be finite and above zero", resistance);
    pin_source_ohm = resistance;
    pin_divider = 1.0 / (1.0 + resistance * pin_conductance_s);
    if (pin_capacitance_f == 0.0) begin
      decay[PIN] = 0.0;
      now[PIN] = 1.0;
      last[PIN] = 0.0;
    end else begin
      make_lag(PIN, (1.0 + resistance * pin_conductance_s) / (2.0 * PI * resistance * pin_capacitance_f));
    end
  endfunction

  // THIRD-ORDER TERM
  // u = v + a3 v^3 is held at its extremum beyond |v| = sqrt(-1 / (3 a3)), so that it
  // saturates instead of folding back.
  function automatic real third_order(real v);
    real held = v > v_limit ? v_limit : (v < -v_limit ? -v_limit : v);
    if (a3_per_v2 == 0.0) return v;
    return held + a3_per_v2 * held * held * held;
  endfunction

  // GAUSSIAN NOISE
  // splitmix64 gives the uniform numbers and Box-Muller turns a pair into one sample.
  function automatic real uniform();
    longint unsigned mixed;
    noise_state += 64'h9E3779B97F4A7C15;
    mixed = noise_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 1.0) / 9007199254740992.0;  // (0, 1]
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // ONE STEP
  function automatic void advance();
    emf_v = $bitstoreal(source[127:64]);
    source_ohm = $bitstoreal(source[63:0]);
    if (source_ohm != pin_source_ohm) make_pin(source_ohm);

    // The zero of the source noise is taken half a step back, on the mean of two white
    // samples and their slope, so that its magnitude near 1 GHz stays within about 0.01 dB.
    if (noise_on) begin
      white = noise_sigma * gaussian();
      noise_v = 0.5 * (white + white_last) + (white - white_last) / (2.0 * PI * noise_zero_hz * STEP_S);
      white_last = white;
    end

    divided = pin_divider * (emf_v + noise_v);
    v_pin = lagged(PIN, v_pin, divided, divided_last);
    divided_last = divided;

    u = third_order(v_pin);

    // outp = gain_p u / (1 + s/wp)
    outp_minimum = lagged(OUTP, outp_minimum, gain_p * u, gain_p * u_last);

    // outn = -gain_n u (1 + s/wz) / (1 + s/wp) = -gain_n u (wp/wz + (1 - wp/wz) / (1 + s/wp))
    outn_pole = lagged(OUTN, outn_pole, u, u_last);
    outn_minimum = -gain_n * (zero_share * u + (1.0 - zero_share) * outn_pole);
    u_last = u;

    // Each path then lags by the phase of its poles above the band, through
    // (1 - s/wa) / (1 + s/wa), which keeps its gain and lags it by 2 atan(f / fa).
    v_outp = all_pass_p * outp_minimum + outp_minimum_last - all_pass_p * v_outp;
    v_outn = all_pass_n * outn_minimum + outn_minimum_last - all_pass_n * v_outn;
    outp_minimum_last = outp_minimum;
    outn_minimum_last = outn_minimum;
  endfunction

  // PARAMETER FILE
  // Lines of name = value, # starts a comment. The file is named by +params=FILE.
  function automatic bit known_key(string name);
    case (name)
      "pin_conductance_s", "pin_capacitance_f", "gain_p", "pole_p_hz", "gain_n",
      "pole_n_hz", "zero_n_hz", "delay_p_hz", "delay_n_hz", "noise_v_rthz", "noise_zero_hz",
      "a3_per_v2": return 1;
      default: return 0;
    endcase
  endfunction

  function automatic void check_range(string name, real value, bit zero_allowed);
    if (value < 0.0 || (value == 0.0 && !zero_allowed))
      $fatal(1, "cowbalo_lna: %s = %g, it must be %s", name, value,
             zero_allowed ? "zero or above" : "above zero");
  endfunction

  task automatic read_params();
    string path;
    string line;
    string name;
    string text;
    int handle;
    int number = 0;
    int cut;
    real values[string];
    string keys[$] = '{"pin_conductance_s", "pin_capacitance_f", "gain_p", "pole_p_hz", "gain_n",
                       "pole_n_hz", "zero_n_hz", "delay_p_hz", "delay_n_hz", "noise_v_rthz",
                       "noise_zero_hz", "a3_per_v2"};

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "cowbalo_lna: no parameter file, give +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cowbalo_lna: cannot open the parameter file %s", path);

    while ($fgets(line, handle) > 0) begin
      number++;
      for (cut = 0; cut < line.len() && line[cut] != "#"; cut++);
      line = trim(cut == 0 ? "" : line.substr(0, cut - 1));
      if (line.len() == 0) continue;

      for (cut = 0; cut < line.len() && line[cut] != "="; cut++);
      if (cut == line.len() || cut == 0)
        $fatal(1, "cowbalo_lna: %s line %0d is not name = value: %s", path, number, line);
      name = trim(line.substr(0, cut - 1));
      text = cut + 1 < line.len() ? trim(line.substr(cut + 1, line.len() - 1)) : "";

      if (!known_key(name))
        $fatal(1, "cowbalo_lna: %s line %0d names an unknown key %s", path, number, name);
      if (values.exists(name) != 0)
        $fatal(1, "cowbalo_lna: %s line %0d gives %s a second time", path, number, name);
      if (!is_number(text))
        $fatal(1, "cowbalo_lna: %s line %0d: %s = '%s' is not a number", path, number, name, text);
      values[name] = text.atoreal();
      if (!is_finite(values[name]))
        $fatal(1, "cowbalo_lna: %s line %0d: %s = %s is not finite", path, number, name, text);
    end
    $fclose(handle);

    foreach (keys[index])
      if (values.exists(keys[index]) == 0)
        $fatal(1, "cowbalo_lna: %s lacks %s", path, keys[index]);

    pin_conductance_s = values["pin_conductance_s"];
    pin_capacitance_f = values["pin_capacitance_f"];
    gain_p = values["gain_p"];
    pole_p_hz = values["pole_p_hz"];
    gain_n = values["gain_n"];
    pole_n_hz = values["pole_n_hz"];
    zero_n_hz = values["zero_n_hz"];
    delay_p_hz = values["delay_p_hz"];
    delay_n_hz = values["delay_n_hz"];
    noise_v_rthz = values["noise_v_rthz"];
    noise_zero_hz = values["noise_zero_hz"];
    a3_per_v2 = values["a3_per_v2"];

    check_range("pin_conductance_s", pin_conductance_s, 0);
    check_range("pin_capacitance_f", pin_capacitance_f, 1);
    check_range("gain_p", gain_p, 0);
    check_range("pole_p_hz", pole_p_hz, 0);
    check_range("gain_n", gain_n, 0);
    check_range("pole_n_hz", pole_n_hz, 0);
    check_range("zero_n_hz", zero_n_hz, 0);
    check_range("delay_p_hz", delay_p_hz, 0);
    check_range("delay_n_hz", delay_n_hz, 0);
    check_range("noise_v_rthz", noise_v_rthz, 1);
    check_range("noise_zero_hz", noise_zero_hz, 0);
    if (a3_per_v2 > 0.0)
      $fatal(1, "cowbalo_lna: a3_per_v2 = %g, it must be zero or below (compressive)", a3_per_v2);
  endtask

  // NOISE SETTINGS
  // +noise=1 turns the source noise on, +seed=N (default 1) seeds it.
  task automatic read_noise();
    string text;
    noise_on = 0;
    if ($value$plusargs("noise=%s", text)) begin
      if (text != "0" && text != "1") $fatal(1, "cowbalo_lna: +noise=%s, it must be 0 or 1", text);
      noise_on = text == "1";
    end
    noise_state = 1;
    if ($value$plusargs("seed=%s", text)) begin
      if (!is_count(text)) $fatal(1, "cowbalo_lna: +seed=%s is not a whole number", text);
      noise_state = count_of(text);
    end
  endtask

  initial begin
    if (STEP_FS < 2.0 || STEP_FS - $floor(STEP_FS + 0.5) > 1.0e-6 || $floor(STEP_FS + 0.5) - STEP_FS > 1.0e-6)
      $fatal(1, "cowbalo_lna: STEP_S = %g s is not a whole number of femtoseconds", STEP_S);
    read_params();
    read_noise();

    imbalance_db = 20.0 * $log10(gain_p / gain_n);
    $display("cowbalo_lna: imbalance_db = %.4f", imbalance_db);

    make_lag(OUTP, pole_p_hz);
    make_lag(OUTN, pole_n_hz);
    all_pass_p = all_pass_coefficient(delay_p_hz);
    all_pass_n = all_pass_coefficient(delay_n_hz);
    zero_share = pole_n_hz / zero_n_hz;
    if (a3_per_v2 < 0.0) v_limit = $sqrt(-1.0 / (3.0 * a3_per_v2));
    noise_sigma = noise_v_rthz / $sqrt(2.0 * STEP_S);
    pin_source_ohm = -1.0;

    // The model takes `source` at every whole step from STEP_S on, so a driver must
    // change it between these instants (the testbench does so half a step ahead).
    forever begin
      #(STEP_FS);
      advance();
    end
  end

endmodule
