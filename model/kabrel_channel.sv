// Real-number model of the kabrel charge readout channel, one module per block, stepped by tick.

`timescale 1fs / 1fs

// DETECTOR: trapezoid current of one hit, area = charge, 100 ps edges
module kabrel_detector (
  input  logic tick,
  input  logic fire,
  input  real  charge,
  output real  current
);
  real step, ramp, length, peak, age;
  logic active;

  initial begin
    step = kabrel_model::param("step_s");
    ramp = kabrel_model::param("hit_edge_s");
    length = kabrel_model::param("hit_length_s");
    active = 0;
    age = 0.0;
    current = 0.0;
    peak = 0.0;
  end

  always @(posedge tick) begin
    if (fire) begin
      active <= 1;
      age <= step;
      peak <= charge / length;
      current <= 0.0;
    end else if (active) begin
      age <= age + step;
      if (age < ramp) current <= peak * age / ramp;
      else if (age <= length) current <= peak;
      else if (age < length + ramp) current <= peak * (length + ramp - age) / ramp;
      else begin
        current <= 0.0;
        active <= 0;
      end
    end
  end
endmodule


// CSA: charge on C_F, discharged through R_F's measured I-V, a two-pole closed loop, output limits.
// R_F's gate follows FB and returns to its bias, the faster the further it is displaced, so a fast
// rise of the level takes (v - gate) / v_gate off the discharge's exponent; at DC the I-V holds.
module kabrel_csa (
  input  logic tick,
  input  real  current,   // detector current, positive as a hit pulls charge out of IN
  input  logic range_b,
  output real  v_out      // csa_out above its level at rest
);
  localparam int MAX_POINTS = 512;
  real step, gain_a, gain_b, w0_a, w0_b, q_a, q_b, v_gate, knee, gate_rate, dv_min, dv_step, dv_max;
  real rf_i [0:MAX_POINTS-1];
  int points;
  real charge, current_before, target, target_before, v_before, gate;

  // R_F current at an output shift, linear between points of an even grid
  function automatic real rf_current(input real dv);
    real x;
    int k;
    x = (dv - dv_min) / dv_step;
    if (x <= 0.0) return rf_i[0];
    k = int'($floor(x));
    if (k >= points - 1) return rf_i[points-1];
    return rf_i[k] + (rf_i[k+1] - rf_i[k]) * (x - k);
  endfunction

  initial begin
    step = kabrel_model::param("step_s");
    gain_a = kabrel_model::param("csa_gain_a_v_per_c");
    gain_b = kabrel_model::param("csa_gain_b_v_per_c");
    w0_a = 6.283185307179586 * kabrel_model::param("csa_f0_a_hz");
    w0_b = 6.283185307179586 * kabrel_model::param("csa_f0_b_hz");
    q_a = kabrel_model::param("csa_q_a");
    q_b = kabrel_model::param("csa_q_b");
    v_gate = kabrel_model::param("rf_v_gate_v");
    knee = kabrel_model::param("rf_knee_gate_v");
    gate_rate = step * knee / kabrel_model::param("rf_tau_gate_s");
    points = int'(kabrel_model::param("rf_points"));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "kabrel model: rf_points %0d out of 2..%0d", points, MAX_POINTS);
    dv_min = kabrel_model::param("rf_dv_min_v");
    dv_step = kabrel_model::param("rf_dv_step_v");
    if (dv_step <= 0.0) $fatal(1, "kabrel model: rf_dv_step_v must be positive");
    for (int k = 0; k < points; k++) rf_i[k] = kabrel_model::param($sformatf("rf_i_%0d_a", k));
    dv_max = dv_min + (points - 1) * dv_step;
    charge = 0.0;
    current_before = 0.0;
    target = 0.0;
    target_before = 0.0;
    v_before = 0.0;
    gate = 0.0;
    v_out = 0.0;
  end

  // dQ/dt = i_det - i_RF(v) exp(-(v - gate) / v_gate);  dgate/dt = (knee / tau_gate) sinh((v - gate) / knee)
  // target = gain Q;  v = target / (1 + s / (w0 Q) + s^2 / w0^2)  (Tustin)
  always @(posedge tick) begin
    real a, b, q, t, g, v;
    a = 2.0 / (step * (range_b ? w0_b : w0_a) * (range_b ? q_b : q_a));
    b = (2.0 / (step * (range_b ? w0_b : w0_a))) ** 2;
    g = gate + gate_rate * 0.5 * ($exp((v_out - gate) / knee) - $exp((gate - v_out) / knee));
    q = charge + 0.5 * (current + current_before) * step - rf_current(v_out) * $exp(-(v_out - gate) / v_gate) * step;
    t = (range_b ? gain_b : gain_a) * q;
    v = (t + 2.0 * target + target_before - (2.0 - 2.0 * b) * v_out - (1.0 - a + b) * v_before) / (1.0 + a + b);
    if (v > dv_max) v = dv_max;
    if (v < dv_min) v = dv_min;
    charge <= q;
    current_before <= current;
    target_before <= target;
    target <= t;
    gate <= g;
    v_before <= v_out;
    v_out <= v;
  end
endmodule


// SHAPER: sh = VREF + base - G * s tau_hp / (1 + s tau_hp) * 1 / (1 + s / (w0 Q) + s^2 / w0^2) * v_in
module kabrel_shaper (
  input  logic tick,
  input  real  v_in,      // csa_out above its level at rest
  output real  v_out      // sh_out
);
  real step, gain, tau_hp, w0, q, base, vref, v_min, v_max;
  real c_hp, a, b;
  real in_before, hp, hp_before, lp, lp_before;

  initial begin
    step = kabrel_model::param("step_s");
    gain = kabrel_model::param("shaper_gain");
    tau_hp = kabrel_model::param("shaper_tau_hp_s");
    w0 = 6.283185307179586 * kabrel_model::param("shaper_f0_hz");
    q = kabrel_model::param("shaper_q");
    base = kabrel_model::param("shaper_base_v");
    vref = kabrel_model::param("vref_v");
    v_min = kabrel_model::param("shaper_min_v");
    v_max = kabrel_model::param("shaper_max_v");
    c_hp = kabrel_model::tustin(tau_hp, step);
    a = 2.0 / (step * w0 * q);
    b = (2.0 / (step * w0)) ** 2;
    in_before = 0.0;
    hp = 0.0;
    hp_before = 0.0;
    lp = 0.0;
    lp_before = 0.0;
    v_out = vref + base;
  end

  always @(posedge tick) begin
    real h, y, v;
    h = (c_hp * (v_in - in_before) - (1.0 - c_hp) * hp) / (1.0 + c_hp);
    y = (h + 2.0 * hp + hp_before - (2.0 - 2.0 * b) * lp - (1.0 - a + b) * lp_before) / (1.0 + a + b);
    v = vref + base - gain * y;
    if (v < v_min) v = v_min;
    if (v > v_max) v = v_max;
    in_before <= v_in;
    hp_before <= hp;
    hp <= h;
    lp_before <= lp;
    lp <= y;
    v_out <= v;
  end
endmodule


// NOISE at sh_out: seeded white samples through s tau_a / ((1 + s tau_a)(1 + s tau_b)(1 + s tau_c)),
// scaled to the measured sigma; +noise=0 turns it off
module kabrel_noise #(
  parameter longint unsigned SALT = 64'h6E6F697365
) (
  input  logic tick,
  output real  v_n
);
  real step, scale, c_a, c_b, c_c;
  real w_before, s1, s2, s3;
  longint unsigned state;
  logic enabled;

  initial begin
    step = kabrel_model::param("step_s");
    scale = kabrel_model::param("noise_scale_v");
    c_a = kabrel_model::tustin(kabrel_model::param("noise_tau_a_s"), step);
    c_b = kabrel_model::tustin(kabrel_model::param("noise_tau_b_s"), step);
    c_c = kabrel_model::tustin(kabrel_model::param("noise_tau_c_s"), step);
    enabled = kabrel_model::setting("noise", 1) != 0;
    state = longint'(kabrel_model::setting("seed", 1)) ^ SALT;
    w_before = 0.0;
    s1 = 0.0;
    s2 = 0.0;
    s3 = 0.0;
    v_n = 0.0;
  end

  always @(posedge tick) begin
    real u1, u2, w, x1, x2, x3;
    if (enabled) begin
      u1 = kabrel_model::uniform(kabrel_model::mix64(state + kabrel_model::GOLDEN));
      u2 = kabrel_model::uniform(kabrel_model::mix64(state + 2 * kabrel_model::GOLDEN));
      state <= state + 2 * kabrel_model::GOLDEN;
      w = kabrel_model::gauss(u1, u2);
      x1 = (c_a * (w - w_before) - (1.0 - c_a) * s1) / (1.0 + c_a);
      x2 = (x1 + s1 - (1.0 - c_b) * s2) / (1.0 + c_b);
      x3 = (x2 + s2 - (1.0 - c_c) * s3) / (1.0 + c_c);
      w_before <= w;
      s1 <= x1;
      s2 <= x2;
      s3 <= x3;
      v_n <= scale * x3;
    end
  end
endmodule


// DISCRIMINATOR: preamp pole on VTH - sh, trip with hysteresis, transport delay to DOUT
module kabrel_disc (
  input  logic tick,
  input  real  inp,       // VTH
  input  real  inn,       // sh_out
  input  real  shift,     // offset moved toward VTH (positive) or away, in volts at sh_out
  output logic out
);
  localparam int LINE = 1024;
  real step, trip, hyst, c_pre, d_before, p;
  int delay_steps, n;
  logic fired;
  logic line [0:LINE-1];

  initial begin
    step = kabrel_model::param("step_s");
    trip = kabrel_model::param("disc_trip_v");
    hyst = kabrel_model::param("disc_hyst_v");
    c_pre = kabrel_model::tustin(kabrel_model::param("disc_tau_s"), step);
    delay_steps = int'(kabrel_model::param("disc_delay_s") / step);
    if (delay_steps < 1 || delay_steps >= LINE) $fatal(1, "kabrel model: disc delay of %0d steps out of range", delay_steps);
    for (int k = 0; k < LINE; k++) line[k] = 0;
    d_before = 0.0;
    p = 0.0;
    n = 0;
    fired = 0;
    out = 0;
  end

  always @(posedge tick) begin
    real d, x;
    logic f;
    d = inp - inn;
    x = (d + d_before - (1.0 - c_pre) * p) / (1.0 + c_pre);
    f = fired;
    if (!f && x > trip - shift) f = 1;
    else if (f && x < trip - shift - hyst) f = 0;
    d_before <= d;
    p <= x;
    fired <= f;
    line[n] <= f;
    out <= line[(n + LINE - delay_steps) % LINE];
    n <= (n + 1) % LINE;
  end
endmodule


// CHANNEL: detector, CSA, shaper, noise at sh_out, discriminator
module kabrel_channel (
  input  logic tick,
  input  logic fire,
  input  real  charge,
  input  logic range_b,
  input  real  vth,
  input  real  shift,
  output real  csa_out,
  output real  sh_clean,
  output real  sh_out,
  output logic dout
);
  real current, v_n;

  kabrel_detector detector (.tick(tick), .fire(fire), .charge(charge), .current(current));
  kabrel_csa csa (.tick(tick), .current(current), .range_b(range_b), .v_out(csa_out));
  kabrel_shaper shaper (.tick(tick), .v_in(csa_out), .v_out(sh_clean));
  kabrel_noise noise (.tick(tick), .v_n(v_n));
  assign sh_out = sh_clean + v_n;
  kabrel_disc disc (.tick(tick), .inp(vth), .inn(sh_out), .shift(shift), .out(dout));
endmodule
