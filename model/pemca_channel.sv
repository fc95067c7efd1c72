// PEMCA channel real-number model
`timescale 1ns/1ps

module pemca_channel (
  input  logic en,
  input  logic clk,
  input  real  vcm,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn
);

  localparam real PI = 3.14159265358979323846;
  localparam int SIZE = 6;            // vc, vg, vod, v1, v2 and the input vs
  localparam int TAYLOR_TERMS = 18;
  localparam int SCRATCH = 3;         // transition slot of an odd interval
  localparam real MAX_STEP_NS = 40.0;

  // parameters, per side of the half-circuit
  real a0, fu, cin, cfb, cg, cc, rb, rf, ron, relec;
  real r1, c1, r2, c2, cload, dead_ns, vn, vos;
  real step_ns;
  longint unsigned seed;

  // states, differential
  real vc, vg, vod, v1, v2;

  // inputs held over the running interval
  real vin;
  real vs;
  logic en_held;
  int m;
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
    if (relec + ron <= 0.0)
      $fatal(1, "pemca_channel: +relec_ohm= plus +ron_ohm= must be positive");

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

  // Fill system with A and b of x' = A x + b vs for chopper sign m.
  task automatic build_system(input int sign);
    real rs = relec + ron;
    real ctot = cin + cfb + cg;
    real det = (cin + cc) * ctot - cin * cin;
    real w = 2.0 * PI * fu / a0;
    real chopper [SIZE];
    real gate [SIZE];
    real ota [SIZE];

    // right-hand sides of the three coupled nodes
    chopper = '{default: 0.0};
    if (sign != 0) begin
      chopper[0] = -1.0 / rs;
      chopper[5] = sign / rs;
    end
    gate = '{0.0, -(1.0 / rf + 1.0 / rb), -1.0 / rf, 0.0, 0.0, 0.0};
    ota = '{0.0, w * a0, -w, 0.0, 0.0, 0.0};

    // solve the capacitance matrix of vc and vg, with vod' known
    for (int column = 0; column < SIZE; column++) begin
      real gate_rest = gate[column] - cfb * ota[column];
      system[0][column] = (ctot * chopper[column] + cin * gate_rest) / det;
      system[1][column] = (cin * chopper[column] + (cin + cc) * gate_rest) / det;
      system[2][column] = ota[column];
      system[3][column] = 0.0;
      system[4][column] = 0.0;
      system[5][column] = 0.0;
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
  endtask

  // Advance the states to now over the held interval, then sample the inputs for the next one.
  task automatic advance();
    realtime now = $realtime;
    real dt = (now - last) * 1e-9;

    if (dt > 0.0) begin
      if (en_held) begin
        int slot;
        real state [SIZE];
        select_transition(dt, slot);
        vs = vin + vos + vn / $sqrt(2.0 * dt) * gaussian();
        state = '{vc, vg, vod, v1, v2, vs};
        vc = 0.0;
        vg = 0.0;
        vod = 0.0;
        v1 = 0.0;
        v2 = 0.0;
        for (int column = 0; column < SIZE; column++) begin
          vc += transition[slot][0][column] * state[column];
          vg += transition[slot][1][column] * state[column];
          vod += transition[slot][2][column] * state[column];
          v1 += transition[slot][3][column] * state[column];
          v2 += transition[slot][4][column] * state[column];
        end
      end
      last = now;
    end
    if (!en) clear_states();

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

  always @(en) begin
    if (ready) ->request;
  end

endmodule
