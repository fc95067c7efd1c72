// PEMCA channel step testbench
`timescale 1ns/1ps

module pemca_step_tb;

  localparam int STDERR = 32'h8000_0002;

  // Hold the clock in phase 1, so nothing is chopped.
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

  real step_mv, step_at_us, stop_us;
  string record_path;
  int record_file;
  logic done = 1'b0;

  function automatic real setting(input string name, input real default_value);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2)
      $fatal(1, "pemca_step_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // Read the settings, open the record and apply the step.
  initial begin
    step_mv = setting("step_mv", 1.0);
    step_at_us = setting("step_at_us", 1.0);
    stop_us = setting("stop_us", 20.0);
    if (step_at_us < 0.0 || stop_us <= step_at_us)
      $fatal(1, "pemca_step_tb: +stop_us=%g must come after +step_at_us=%g", stop_us, step_at_us);
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "pemca_step_tb: +record= is required");
    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "pemca_step_tb: cannot open %s", record_path);
    $fdisplay(record_file, "time vin vod vout");
    $fdisplay(STDERR, "pemca_step_tb: %g mV at %g us, recording to %g us", step_mv, step_at_us, stop_us);

    // verilator lint_off ZERODLY
    #(step_at_us * 1e3);
    // verilator lint_on ZERODLY
    inp = vcm + 0.5e-3 * step_mv;
    inn = vcm - 0.5e-3 * step_mv;
  end

  // Record every update. The vin column is the input that the model holds from this row on.
  always @(dut.updated) if (!done) begin
    $fdisplay(record_file, "%.12e %.12e %.12e %.12e", $realtime * 1e-9, dut.vin, dut.vod, outp - outn);
    if ($realtime >= stop_us * 1e3 - 1e-6) begin
      done = 1'b1;
      $fclose(record_file);
      $fdisplay(STDERR, "pemca_step_tb: done at %g us", $realtime * 1e-3);
      $finish;
    end
  end

endmodule
