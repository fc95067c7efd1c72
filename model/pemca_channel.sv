// PEMCA channel real-number model
`timescale 1ns/1ps

module pemca_channel (
  input  logic       en,
  input  logic       clk,
  input  logic       fast,
  input  logic       csign,
  input  logic [4:0] code,
  input  real        vcm,
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn
);

  localparam real PI = 3.14159265358979323846;
  localparam int SIZE = 8;            // vc, vg, vod, v1, v2, vd and the inputs vs and vos_servo
  localparam int STATES = 6;
  localparam real DAC_STEPS = 31.0;
  localparam int TAYLOR_TERMS = 18;
  localparam int SCRATCH = 3;         // transition slot of an odd interval
  localparam real MAX_STEP_NS = 40.0;

  // parameters, per side of the half-circuit
  real a0, fu, cin, cfb, cg, cc, rb, rf, ron, relec;
  real r1, c1, r2, c2, cload, dead_ns, vn, vos;
  real cdac, cdsl, rint, rint_fast, cint, servo_a0, vos_servo, rb_fast, rf_fast;
  real step_ns;
  real cgate, charge_det;
  longint unsigned seed;

  // states, differential
  real vc, vg, vod, v1, v2, vd;

  // inputs held over the running interval
  real vin;
  real vs;
  logic en_held;
  logic fast_held;
  real vcm_held;
  int m;

  // far-plate drive that the states already hold
  real dac_drive;
  int fine_sign;
  realtime last;
  logic ready = 1'b0;
  int edge_count;
  event updated;
  event request;
  int next_sign;
  logic sign_pending;

  // transitions: slots 0 to 2 cache the regular step for m = -1, 0, +1
  real system [SIZE][SIZE];
  real scaled [SIZE][SIZE];
  real change [SIZE][SIZE];
  real product [SIZE][SIZE];
  real transition [4][SIZE][SIZE];
  logic cached [3] = '{1'b0, 1'b0, 1'b0};
  int taylor_terms;

  // noise generator
  logic [63:0] rng;
  real spare;
  logic has_spare = 1'b0;

  assign outp = vcm + 0.5 * v2;
  assign outn = vcm - 0.5 * v2;

  // Parameters

  function automatic real number(input string name, input string text);
    real value;
    string rest;
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2)
      $fatal(1, "pemca_channel: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real required(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "pemca_channel: required parameter +%s= is missing", name);
    return number(name, text);
  endfunction

  function automatic real positive(input string name);
    real value = required(name);
    if (value <= 0.0)
      $fatal(1, "pemca_channel: +%s= must be positive, got %g", name, value);
    return value;
  endfunction

  function automatic real non_negative(input string name);
    real value = required(name);
    if (value < 0.0)
      $fatal(1, "pemca_channel: +%s= must not be negative, got %g", name, value);
    return value;
  endfunction

  task automatic read_parameters();
    string text;
    real value;

    a0 = positive("a0");
    fu = positive("fu_hz");
    cin = positive("cin_f");
    cfb = positive("cfb_f");
    cg = non_negative("cg_f");
    cc = non_negative("cc_f");
    rb = positive("rb_ohm");
    rf = positive("rf_ohm");
    ron = non_negative("ron_ohm");
    relec = non_negative("relec_ohm");
    r1 = positive("r1_ohm");
    c1 = positive("c1_f");
    r2 = positive("r2_ohm");
    c2 = positive("c2_f");
    cload = non_negative("cload_f");
    dead_ns = non_negative("dead_ns");
    vn = non_negative("vn_nv") * 1e-9;
    vos = required("vos_uv") * 1e-6;
    cdac = non_negative("cdac_f");
    cdsl = non_negative("cdsl_f");
    rint = positive("rint_ohm");
    rint_fast = positive("rint_fast_ohm");
    cint = positive("cint_f");
    servo_a0 = positive("servo_a0");
    vos_servo = required("vos_servo_uv") * 1e-6;
    rb_fast = positive("rb_fast_ohm");
    rf_fast = positive("rf_fast_ohm");
    if (relec + ron <= 0.0)
      $fatal(1, "pemca_channel: +relec_ohm= plus +ron_ohm= must be positive");

    // capacitance of the OTA input node, and the determinant of the vc and vg charges
    cgate = cin + cfb + cg + DAC_STEPS * cdac + cdsl;
    charge_det = (cin + cc) * cgate - cin * cin;

    // optional step and seed
    step_ns = 20.0;
    if ($value$plusargs("step_ns=%s", text))
      step_ns = number("step_ns", text);
    if (step_ns <= 0.0 || step_ns > MAX_STEP_NS)
      $fatal(1, "pemca_channel: +step_ns=%g is outside 0 to %g ns", step_ns, MAX_STEP_NS);
    seed = 1;
    if ($value$plusargs("seed=%s", text)) begin
      value = number("seed", text);
      if (value < 0.0 || value != $floor(value) || value >= 2.0 ** 63)
        $fatal(1, "pemca_channel: +seed=%s must be a whole number from 0", text);
      seed = longint'(value);
    end
  endtask

  // Noise

  // Seed the generator through splitmix64, so that nearby seeds give unrelated sequences.
  task automatic seed_generator();
    logic [63:0] mixed = seed + 64'h9E37_79B9_7F4A_7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    rng = (mixed == 64'd0) ? 64'h2545_F491_4F6C_DD1D : mixed;
    has_spare = 1'b0;
  endtask

  function automatic real uniform();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 7);
    rng = rng ^ (rng << 17);
    return (real'(rng >> 11) + 0.5) * 2.0 ** -53;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Transition matrices

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Fill system with A and B of x' = A x + B (vs, vos_servo) for chopper sign m.
  task automatic build_system(input int sign);
    real rs = relec + ron;
    real rb_now = fast_held ? rb_fast : rb;
    real rf_now = fast_held ? rf_fast : rf;
    real rint_now = fast_held ? rint_fast : rint;
    real w = 2.0 * PI * fu / a0;
    real k = 1.0 / (rint_now * cint * (1.0 + 1.0 / servo_a0));
    real chopper [SIZE];
    real gate [SIZE];
    real ota [SIZE];
    real servo [SIZE];

    // right-hand sides of the coupled nodes
    chopper = '{default: 0.0};
    if (sign != 0) begin
      chopper[0] = -1.0 / rs;
      chopper[6] = sign / rs;
    end
    gate = '{0.0, -(1.0 / rf_now + 1.0 / rb_now), -1.0 / rf_now, 0.0, 0.0, 0.0, 0.0, 0.0};
    ota = '{0.0, w * a0, -w, 0.0, 0.0, 0.0, 0.0, 0.0};
    servo = '{0.0, 0.0, 0.0, 0.0, -k, -k / servo_a0, 0.0, k};

    // solve the capacitance matrix of vc and vg, with vod' and the fine plate's slope known
    for (int column = 0; column < SIZE; column++) begin
      real gate_rest = gate[column] - cfb * ota[column] + cdsl * sign * servo[column];
      system[0][column] = (cgate * chopper[column] + cin * gate_rest) / charge_det;
      system[1][column] = (cin * chopper[column] + (cin + cc) * gate_rest) / charge_det;
      system[2][column] = ota[column];
      system[3][column] = 0.0;
      system[4][column] = 0.0;
      system[5][column] = servo[column];
      system[6][column] = 0.0;
      system[7][column] = 0.0;
    end

    // output chopper and filter sections
    system[3][3] = -1.0 / (r2 * c1);
    system[3][4] = 1.0 / (r2 * c1);
    if (sign != 0) begin
      system[3][2] = sign / (r1 * c1);
      system[3][3] -= 1.0 / (r1 * c1);
    end
    system[4][3] = 1.0 / (r2 * (c2 + cload));
    system[4][4] = -1.0 / (r2 * (c2 + cload));
  endtask

  task automatic multiply_change();
    for (int row = 0; row < SIZE; row++)
      for (int column = 0; column < SIZE; column++) begin
        real sum = 0.0;
        for (int inner = 0; inner < SIZE; inner++)
          sum += change[row][inner] * change[inner][column];
        product[row][column] = sum;
      end
  endtask

  // Store exp(system dt) in slot, as Phi with Gamma in its last column.
  // Squaring works on exp - I rather than exp, because the fast poles force up to
  // about 40 squarings, which would otherwise round away the slow poles.
  task automatic exponentiate(input int slot, input real dt);
    real norm = 0.0;
    real scale = dt;
    int squarings = 0;

    // scale the step until the norm is at most one half
    for (int row = 0; row < SIZE; row++) begin
      real sum = 0.0;
      for (int column = 0; column < SIZE; column++)
        sum += magnitude(system[row][column]);
      if (sum > norm) norm = sum;
    end
    norm *= dt;
    while (norm > 0.5) begin
      norm *= 0.5;
      scale *= 0.5;
      squarings++;
    end
    foreach (scaled[row, column]) scaled[row][column] = system[row][column] * scale;

    // sum the Taylor series of exp - I by Horner's rule
    foreach (change[row, column]) change[row][column] = scaled[row][column] / taylor_terms;
    for (int term = taylor_terms - 1; term >= 1; term--) begin
      for (int row = 0; row < SIZE; row++)
        for (int column = 0; column < SIZE; column++) begin
          real sum = scaled[row][column];
          for (int inner = 0; inner < SIZE; inner++)
            sum += scaled[row][inner] * change[inner][column];
          product[row][column] = sum / term;
        end
      change = product;
    end

    // square back, exp(2x) - I = 2 (exp(x) - I) + (exp(x) - I)^2
    repeat (squarings) begin
      multiply_change();
      foreach (change[row, column])
        change[row][column] = 2.0 * change[row][column] + product[row][column];
    end

    foreach (change[row, column])
      transition[slot][row][column] = change[row][column] + ((row == column) ? 1.0 : 0.0);
  endtask

  task automatic select_transition(input real dt, output int slot);
    logic regular = magnitude(dt * 1e9 - step_ns) <= 1e-6;
    slot = regular ? m + 1 : SCRATCH;
    if (!regular || !cached[slot]) begin
      build_system(m);
      exponentiate(slot, dt);
      if (regular) cached[slot] = 1'b1;
    end
  endtask

  // Update

  task automatic clear_states();
    vc = 0.0;
    vg = 0.0;
    vod = 0.0;
    v1 = 0.0;
    v2 = 0.0;
    vd = 0.0;
  endtask

  // Advance the states to now over the held interval.
  task automatic advance();
    realtime now = $realtime;
    real dt = (now - last) * 1e-9;

    if (dt > 0.0) begin
      if (en_held) begin
        int slot;
        real state [SIZE];
        real next [STATES];
        select_transition(dt, slot);
        vs = vin + vos + vn / $sqrt(2.0 * dt) * gaussian();
        state = '{vc, vg, vod, v1, v2, vd, vs, vos_servo};
        for (int row = 0; row < STATES; row++) begin
          next[row] = 0.0;
          for (int column = 0; column < SIZE; column++)
            next[row] += transition[slot][row][column] * state[column];
        end
        vc = next[0];
        vg = next[1];
        vod = next[2];
        v1 = next[3];
        v2 = next[4];
        vd = next[5];
      end
      last = now;
    end
  endtask

  // Return n cdac u_dac, the charge that the selected coarse plates drive into vg.
  function automatic real coarse_drive();
    return -cdac * real'(code) * (csign ? 1.0 : -1.0) * real'(m) * vcm_held;
  endfunction

  // Switch the far plates, then sample the pins and inputs for the next interval.
  // A far plate is an ideal driver, so each change moves vc and vg at once with their charges kept.
  task automatic sample();
    real dac_now, charge;

    if (!en) clear_states();
    if (fast != fast_held) cached = '{1'b0, 1'b0, 1'b0};
    fast_held = fast;
    vcm_held = vcm;

    // coarse plates at -m s vcm, fine plates at m vd, both at VCM in the dead time
    dac_now = coarse_drive();
    charge = (dac_now - dac_drive) + cdsl * (m - fine_sign) * vd;
    if (en && charge != 0.0) begin
      vg += charge * (cin + cc) / charge_det;
      vc += charge * cin / charge_det;
    end
    dac_drive = dac_now;
    fine_sign = m;

    vin = inp - inn;
    en_held = en;
    ->updated;
  endtask

  // Start at time 0 in the phase of the clock level, with no dead time.
  initial begin
    read_parameters();
    seed_generator();
    clear_states();
    taylor_terms = TAYLOR_TERMS;
    m = clk ? 1 : -1;
    fast_held = fast;
    vcm_held = vcm;
    dac_drive = coarse_drive();
    fine_sign = m;
    edge_count = 0;
    sign_pending = 1'b0;
    last = 0.0;
    vin = inp - inn;
    en_held = en;
    ready = 1'b1;
    // verilator lint_off ZERODLY
    forever begin
      #(step_ns);
      ->request;
    end
    // verilator lint_on ZERODLY
  end

  // Advance in one place only, because Verilator inlines every call of a task.
  always @(request) begin
    advance();
    if (sign_pending) begin
      m = next_sign;
      sign_pending = 1'b0;
    end
    sample();
  end

  // Open every chopper switch for the dead time after each clock edge.
  always @(clk) begin
    if (ready) begin
      edge_count++;
      next_sign = clk ? 1 : -1;
      if ($realtime != 0.0 && dead_ns > 0.0) begin
        next_sign = 0;
        fork
          automatic int edge_number = edge_count;
          begin
            // verilator lint_off ZERODLY
            #(dead_ns);
            // verilator lint_on ZERODLY
            if (edge_number == edge_count) begin
              next_sign = clk ? 1 : -1;
              sign_pending = 1'b1;
              ->request;
            end
          end
        join_none
      end
      sign_pending = 1'b1;
      ->request;
    end
  end

  always @(en or fast or csign or code) begin
    if (ready) ->request;
  end

endmodule
