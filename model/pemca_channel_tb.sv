// PEMCA channel tone testbench
`timescale 1ns/1ps

module pemca_channel_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real HALF_PERIOD_NS = 100_000.0;   // 5 kHz chopper clock
  localparam int STDERR = 32'h8000_0002;

  logic en = 1'b1;
  logic clk = 1'b1;
  logic fast = 1'b0;
  logic csign = 1'b0;
  logic [4:0] code = 5'd0;
  real vcm = 0.7;
  real inp = 0.7;
  real inn = 0.7;
  real outp, outn;

  pemca_channel dut (.en, .clk, .fast, .csign, .code, .vcm, .inp, .inn, .outp, .outn);

  // settings
  real tone_mvpp, tone_hz, stop_ms, window_ms, record_us, offset_mv, fast_ms;
  real polarity;
  string record_path = "";
  int record_file = 0;

  // Fourier sums over the window
  real omega, start_s, stop_s;
  real in_sine = 0.0, in_cosine = 0.0, out_sine = 0.0, out_cosine = 0.0, out_sum = 0.0;
  real previous_s, previous_vin, previous_vout;
  logic have_previous = 1'b0;
  logic done = 1'b0;
  real next_record_s = 0.0;
  int record_rows = 0;
  real next_progress_s = 0.0;

  function automatic real setting(input string name, input real default_value);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2)
      $fatal(1, "pemca_channel_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // Return the differential tone, tone_mvpp from peak to peak as in the transistor testbench.
  function automatic real tone(input real time_s);
    return 0.5e-3 * tone_mvpp * $sin(omega * time_s);
  endfunction

  // Add the trapezoid of one segment, clipped to the window.
  function automatic real clipped(input real left_s, input real right_s,
                                  input real left_value, input real right_value);
    real low_s = (left_s > start_s) ? left_s : start_s;
    real high_s = (right_s < stop_s) ? right_s : stop_s;
    real slope = (right_value - left_value) / (right_s - left_s);
    if (high_s <= low_s) return 0.0;
    return 0.5 * (2.0 * left_value + slope * (low_s - left_s + high_s - left_s)) * (high_s - low_s);
  endfunction

  // Read a setting that must be a whole number from low to high.
  function automatic int whole(input string name, input int low, input int high);
    real value = setting(name, 0.0);
    if (value != $floor(value) || value < low || value > high)
      $fatal(1, "pemca_channel_tb: +%s=%g must be a whole number from %0d to %0d", name, value, low, high);
    return int'(value);
  endfunction

  task automatic accumulate(input real now_s, input real vin, input real vout);
    if (have_previous && now_s > previous_s) begin
      in_sine += clipped(previous_s, now_s, previous_vin * $sin(omega * previous_s),
                         vin * $sin(omega * now_s));
      in_cosine += clipped(previous_s, now_s, previous_vin * $cos(omega * previous_s),
                           vin * $cos(omega * now_s));
      out_sine += clipped(previous_s, now_s, previous_vout * $sin(omega * previous_s),
                          vout * $sin(omega * now_s));
      out_cosine += clipped(previous_s, now_s, previous_vout * $cos(omega * previous_s),
                            vout * $cos(omega * now_s));
      out_sum += clipped(previous_s, now_s, previous_vout, vout);
    end
    previous_s = now_s;
    previous_vin = vin;
    previous_vout = vout;
    have_previous = 1'b1;
  endtask

  task automatic report();
    real span_s = stop_s - start_s;
    real scale = 2.0 / span_s;
    real input_power, in_phase;

    in_sine *= scale;
    in_cosine *= scale;
    out_sine *= scale;
    out_cosine *= scale;
    input_power = in_sine ** 2 + in_cosine ** 2;
    if (tone_mvpp != 0.0) begin
      in_phase = (out_sine * in_sine + out_cosine * in_cosine) / input_power;
      if (in_phase <= 0.0)
        $fatal(1, "pemca_channel_tb: output is inverted (in-phase ratio %g), so no gain is given", in_phase);
      $display("gain_db = %.9g", 10.0 * $log10((out_sine ** 2 + out_cosine ** 2) / input_power));
    end else begin
      $fdisplay(STDERR, "pemca_channel_tb: no tone, so no gain is given");
    end
    $display("vout_mean_uv = %.9g", out_sum / span_s * 1e6);
    $display("vd_mv = %.9g", dut.vd * 1e3);
  endtask

  // Read the settings and open the record.
  initial begin
    tone_mvpp = setting("tone_mvpp", 1.0);
    tone_hz = setting("tone_hz", 100.0);
    stop_ms = setting("stop_ms", 25.0);
    window_ms = setting("window_ms", 20.0);
    record_us = setting("record_us", 10.0);
    polarity = (setting("swap_inputs", 0.0) != 0.0) ? -1.0 : 1.0;
    offset_mv = setting("offset_mv", 0.0);
    fast_ms = setting("fast_ms", 0.0);
    csign = 1'(whole("csign", 0, 1));
    code = 5'(whole("code", 0, 31));
    if (tone_hz <= 0.0 || stop_ms <= 0.0 || window_ms <= 0.0 || record_us <= 0.0)
      $fatal(1, "pemca_channel_tb: +tone_hz=, +stop_ms=, +window_ms= and +record_us= must be positive");
    if (fast_ms < 0.0)
      $fatal(1, "pemca_channel_tb: +fast_ms=%g must not be negative", fast_ms);
    if (window_ms > stop_ms)
      $fatal(1, "pemca_channel_tb: window of %g ms is longer than the run of %g ms", window_ms, stop_ms);
    omega = 2.0 * PI * tone_hz;
    stop_s = stop_ms * 1e-3;
    start_s = stop_s - window_ms * 1e-3;

    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) $fatal(1, "pemca_channel_tb: cannot open %s", record_path);
      $fdisplay(record_file, "time vin vout");
    end
    $fdisplay(STDERR, "pemca_channel_tb: %g mVpp at %g Hz, %g ms, gain over the last %g ms",
              tone_mvpp, tone_hz, stop_ms, window_ms);
    $fdisplay(STDERR, "pemca_channel_tb: %g mV of electrode offset, code %s%0d, FAST for %g ms",
              offset_mv, csign ? "+" : "-", code, fast_ms);

    // hold FAST high from time 0
    if (fast_ms > 0.0) begin
      fast = 1'b1;
      // verilator lint_off ZERODLY
      #(fast_ms * 1e6);
      // verilator lint_on ZERODLY
      fast = 1'b0;
    end
  end

  // Drive the 5 kHz clock, phase 1 first.
  initial forever begin
    #(HALF_PERIOD_NS);
    clk = ~clk;
  end

  // Measure and record at every update of the model, then drive the input for the next interval.
  always @(dut.updated) if (!done) begin
    automatic real now_s = $realtime * 1e-9;
    automatic real vin = tone(now_s);
    automatic real vout = outp - outn;

    // The offset is DC, so only the tone enters the Fourier sums.
    accumulate(now_s, vin, vout);
    vin += 1e-3 * offset_mv;
    if (record_file != 0 && now_s >= next_record_s - 1e-12) begin
      $fdisplay(record_file, "%.9e %.9e %.9e", now_s, vin, vout);
      // place each row on the grid itself, so that rounding does not build up over a long record
      record_rows++;
      next_record_s = record_rows * record_us * 1e-6;
    end
    if (now_s >= next_progress_s - 1e-12) begin
      $fdisplay(STDERR, "pemca_channel_tb: %g ms", now_s * 1e3);
      next_progress_s += stop_s / 5.0;
    end
    inp = vcm + 0.5 * polarity * vin;
    inn = vcm - 0.5 * polarity * vin;

    // Finish once, since the model can update twice at the last instant.
    if (now_s >= stop_s - 1e-12) begin
      done = 1'b1;
      if (record_file != 0) $fclose(record_file);
      report();
      $finish;
    end
  end

endmodule
