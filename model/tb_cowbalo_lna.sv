// Testbench that drives the Cowbalo LNA model with tones and writes a wrdata record.
`timescale 1fs / 1fs

module tb_cowbalo_lna;

  import cowbalo_lna_text::*;

  parameter real STEP_S = 15.625e-12;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_FS = STEP_S * 1.0e15;
  localparam int  MAX_TONES = 8;

  reg  [127:0] source;
  wire [191:0] pins;

  real    tone_hz[MAX_TONES];
  real    tone_v[MAX_TONES];  // EMF peak of each sine
  int     tones;
  real    source_ohm;
  real    start_s;
  real    stop_s;
  longint every;
  longint first_step;
  longint last_step;
  string  out_path;
  int     record;

  cowbalo_lna #(.STEP_S(STEP_S)) dut (.source(source), .pins(pins));

  function automatic real emf(real time_s);
    real sum = 0.0;
    for (int index = 0; index < tones; index++)
      sum += tone_v[index] * $sin(2.0 * PI * tone_hz[index] * time_s);
    return sum;
  endfunction

  function automatic real as_number(string name, string text);
    real value;
    if (!is_number(text)) $fatal(1, "tb_cowbalo_lna: %s '%s' is not a number", name, text);
    value = text.atoreal();
    if (!is_finite(value)) $fatal(1, "tb_cowbalo_lna: %s %s is not finite", name, text);
    return value;
  endfunction

  // PLUSARGS
  task automatic read_plusargs();
    string text;
    words_t words;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_cowbalo_lna: no record file, give +out=FILE");

    if (!$value$plusargs("stop_ns=%s", text)) $fatal(1, "tb_cowbalo_lna: no end time, give +stop_ns=");
    stop_s = 1.0e-9 * as_number("+stop_ns", text);
    start_s = 0.0;
    if ($value$plusargs("start_ns=%s", text)) start_s = 1.0e-9 * as_number("+start_ns", text);
    if (start_s < 0.0 || stop_s <= start_s)
      $fatal(1, "tb_cowbalo_lna: +start_ns=%g and +stop_ns=%g, the record must start at zero or later and end after it",
             1.0e9 * start_s, 1.0e9 * stop_s);

    source_ohm = 50.0;
    if ($value$plusargs("source_ohm=%s", text)) source_ohm = as_number("+source_ohm", text);
    if (source_ohm <= 0.0) $fatal(1, "tb_cowbalo_lna: +source_ohm=%g, it must be above zero", source_ohm);

    every = 1;
    if ($value$plusargs("every=%s", text)) begin
      if (!is_count(text) || count_of(text) < 1)
        $fatal(1, "tb_cowbalo_lna: +every=%s, it must be a whole number from 1", text);
      every = count_of(text);
    end

    // +tones="F1 A1 F2 A2 ..." in Hz and volts of EMF peak, each a sine from time zero
    if (!$value$plusargs("tones=%s", text)) $fatal(1, "tb_cowbalo_lna: no tones, give +tones=\"F1 A1 ...\"");
    words = split(text);
    if (words.size() == 0 || words.size() % 2 != 0 || words.size() > 2 * MAX_TONES)
      $fatal(1, "tb_cowbalo_lna: +tones=\"%s\" must hold 1 to %0d pairs of frequency and amplitude",
             text, MAX_TONES);
    tones = words.size() / 2;
    for (int index = 0; index < tones; index++) begin
      tone_hz[index] = as_number("tone frequency", words[2 * index]);
      tone_v[index] = as_number("tone amplitude", words[2 * index + 1]);
      if (tone_hz[index] <= 0.0 || tone_hz[index] >= 0.5 / STEP_S)
        $fatal(1, "tb_cowbalo_lna: tone at %g Hz, it must lie above zero and below %g Hz",
               tone_hz[index], 0.5 / STEP_S);
      if (tone_v[index] < 0.0)
        $fatal(1, "tb_cowbalo_lna: tone amplitude %g V, it must be zero or above", tone_v[index]);
    end
  endtask

  // RUN
  // The source changes half a step before each instant at which the model takes it,
  // and every row is written half a step after the model has moved.
  initial begin
    read_plusargs();
    first_step = longint'($ceil(start_s / STEP_S - 1.0e-6));
    last_step = longint'($ceil(stop_s / STEP_S - 1.0e-6));

    record = $fopen(out_path, "w");
    if (record == 0) $fatal(1, "tb_cowbalo_lna: cannot write %s", out_path);
    $fwrite(record, " time                  v(pin)             v(outp)            v(outn)\n");

    source = {$realtobits(emf(0.0)), $realtobits(source_ohm)};
    #(STEP_FS / 2.0);
    for (longint step = 0; ; step++) begin
      if (step >= first_step && (step - first_step) % every == 0)
        $fwrite(record, " %.12e  %.10e  %.10e  %.10e\n", real'(step) * STEP_S,
                $bitstoreal(pins[191:128]), $bitstoreal(pins[127:64]), $bitstoreal(pins[63:0]));
      if (step >= last_step) break;
      source = {$realtobits(emf(real'(step + 1) * STEP_S)), $realtobits(source_ohm)};
      #(STEP_FS);
    end

    $fclose(record);
    $finish;
  end

endmodule
