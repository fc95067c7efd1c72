// PEMCA servo settling testbench
`timescale 1ns/1ps

module pemca_servo_tb;

  localparam real HALF_PERIOD_NS = 100_000.0;   // 5 kHz chopper clock
  localparam real PERIOD_S = 200e-6;
  localparam real BAND_V = 1e-3;
  localparam int FINAL_PERIODS = 10;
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
  real offset_mv, step_ms, fast_ms, stop_ms;
  logic step_csign;
  logic [4:0] step_code;
  real step_s, stop_s;
  string record_path = "";
  int record_file = 0;

  // period means of the output
  real period_end_s = PERIOD_S;
  real period_sum = 0.0;
  real previous_s, previous_vout;
  logic have_previous = 1'b0;
  logic done = 1'b0;
  real ends_s [$];
  real means [$];
  real next_progress_s = 0.0;

  function automatic real setting(input string name, input real default_value);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2)
      $fatal(1, "pemca_servo_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // Read a setting that must be a whole number from low to high.
  function automatic int whole(input string name, input int low, input int high);
    real value = setting(name, 0.0);
    if (value != $floor(value) || value < low || value > high)
      $fatal(1, "pemca_servo_tb: +%s=%g must be a whole number from %0d to %0d", name, value, low, high);
    return int'(value);
  endfunction

  task automatic report();
    int count = means.size();
    int first_late;
    real final_v = 0.0;
    real late_s = 0.9 * stop_s;
    real sum_t = 0.0, sum_v = 0.0, sum_tt = 0.0, sum_tv = 0.0;
    real slope, drift, settle_s;
    int late = 0;
    int last_outside = -1;

    // final value over the last periods
    if (count < FINAL_PERIODS || ends_s[count - FINAL_PERIODS] - PERIOD_S < step_s - 1e-12)
      $fatal(1, "pemca_servo_tb: the run holds fewer than %0d periods after the step", FINAL_PERIODS);
    for (int index = count - FINAL_PERIODS; index < count; index++)
      final_v += means[index] / FINAL_PERIODS;

    // fit a line to the period means of the last 10 % of the run
    for (int index = 0; index < count; index++)
      if (ends_s[index] - PERIOD_S >= late_s - 1e-12) begin
        sum_t += ends_s[index];
        sum_v += means[index];
        sum_tt += ends_s[index] ** 2;
        sum_tv += ends_s[index] * means[index];
        late++;
      end
    if (late < 3)
      $fatal(1, "pemca_servo_tb: the last 10 %% of the run holds %0d periods, at least 3 are needed", late);
    slope = (late * sum_tv - sum_t * sum_v) / (late * sum_tt - sum_t ** 2);
    drift = slope * (stop_s - late_s);
    if (drift > BAND_V || drift < -BAND_V)
      $fatal(1, "pemca_servo_tb: not settled, the output moves %g mV over the last 10 %% of the run",
             drift * 1e3);

    // last period after the step outside the band
    for (int index = 0; index < count; index++)
      if (ends_s[index] > step_s + 1e-12
          && (means[index] - final_v > BAND_V || final_v - means[index] > BAND_V))
        last_outside = index;
    settle_s = (last_outside < 0) ? 0.0 : ends_s[last_outside] - step_s;

    $display("settle_ms = %.9g", settle_s * 1e3);
    $display("vout_dc_mv = %.9g", final_v * 1e3);
    $display("vd_mv = %.9g", dut.vd * 1e3);
  endtask

  // Read the settings and open the record.
  initial begin
    offset_mv = setting("offset_mv", 0.0);
    step_ms = setting("step_ms", 1.0);
    fast_ms = setting("fast_ms", 0.0);
    stop_ms = setting("stop_ms", 20.0);
    step_csign = 1'(whole("csign", 0, 1));
    step_code = 5'(whole("code", 0, 31));
    if (step_ms < 0.0 || fast_ms < 0.0)
      $fatal(1, "pemca_servo_tb: +step_ms= and +fast_ms= must not be negative");
    if (stop_ms <= step_ms)
      $fatal(1, "pemca_servo_tb: +stop_ms=%g must come after +step_ms=%g", stop_ms, step_ms);
    step_s = step_ms * 1e-3;
    stop_s = stop_ms * 1e-3;

    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) $fatal(1, "pemca_servo_tb: cannot open %s", record_path);
      $fdisplay(record_file, "time vout_mean vd");
    end
    $fdisplay(STDERR, "pemca_servo_tb: %g mV and code %s%0d at %g ms, FAST for %g ms, %g ms",
              offset_mv, step_csign ? "+" : "-", step_code, step_ms, fast_ms, stop_ms);

    // switch the code and FAST at the step
    // verilator lint_off ZERODLY
    #(step_ms * 1e6);
    csign = step_csign;
    code = step_code;
    if (fast_ms > 0.0) begin
      fast = 1'b1;
      #(fast_ms * 1e6);
      fast = 1'b0;
    end
    // verilator lint_on ZERODLY
  end

  // Drive the 5 kHz clock, phase 1 first.
  initial forever begin
    #(HALF_PERIOD_NS);
    clk = ~clk;
  end

  // Average the output over each chopper period, then drive the input for the next interval.
  // Every period ends on a clock edge, where the model always updates.
  always @(dut.updated) if (!done) begin
    automatic real now_s = $realtime * 1e-9;
    automatic real vout = outp - outn;
    automatic real offset;

    if (have_previous && now_s > previous_s)
      period_sum += 0.5 * (previous_vout + vout) * (now_s - previous_s);
    previous_s = now_s;
    previous_vout = vout;
    have_previous = 1'b1;

    // close the period
    if (now_s >= period_end_s - 1e-12) begin
      ends_s.push_back(period_end_s);
      means.push_back(period_sum / PERIOD_S);
      if (record_file != 0)
        $fdisplay(record_file, "%.9e %.9e %.9e", period_end_s, period_sum / PERIOD_S, dut.vd);
      period_sum = 0.0;
      period_end_s = (ends_s.size() + 1) * PERIOD_S;
    end

    if (now_s >= next_progress_s - 1e-12) begin
      $fdisplay(STDERR, "pemca_servo_tb: %g ms", now_s * 1e3);
      next_progress_s += stop_s / 5.0;
    end
    offset = (now_s >= step_s - 1e-12) ? 1e-3 * offset_mv : 0.0;
    inp = vcm + 0.5 * offset;
    inn = vcm - 0.5 * offset;

    // Finish once, since the model can update twice at the last instant.
    if (now_s >= stop_s - 1e-12) begin
      done = 1'b1;
      if (record_file != 0) $fclose(record_file);
      report();
      $finish;
    end
  end

endmodule
