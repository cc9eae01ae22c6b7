// Frame runner around the channel model: seeded or listed hits, DOUT rising edges counted per frame.

`timescale 1fs / 1fs

module kabrel_frames (
  input logic tick
);
  // RUN SETTINGS
  real step, frame, hit_start, vref, charge, threshold, sigma, sigmas;
  longint frames, leadin, seed, total_frames;
  real occupancy;
  logic range_b, listed;
  string pattern_path, wave_path;
  int wave_fd;
  longint wave_first, wave_last, report;
  localparam int MAX_LISTED = 65536;
  logic listed_hits [0:MAX_LISTED-1];
  int listed_count;

  // FRAME STATE
  longint frame_index, step_in_frame, steps_per_frame, fire_step;
  logic hit_now, fire;
  int edges_toward, edges_away;
  logic dout_toward, dout_away, before_toward, before_away;
  longint unsigned state;

  // COUNTS
  longint wrong_toward, wrong_away, missed_toward, missed_away, double_toward, double_away;
  longint false_toward, false_away, hit_frames, counted, edges_total;
  real checksum;

  real csa_out, sh_clean, sh_out, vth, shift_toward, shift_away;

  kabrel_channel channel (
    .tick(tick), .fire(fire), .charge(charge), .range_b(range_b), .vth(vth), .shift(shift_toward),
    .csa_out(csa_out), .sh_clean(sh_clean), .sh_out(sh_out), .dout(dout_toward)
  );

  // the same sh_out with the offset applied the other way
  kabrel_disc disc_away (.tick(tick), .inp(vth), .inn(sh_out), .shift(shift_away), .out(dout_away));

  initial begin
    step = kabrel_model::param("step_s");
    frame = kabrel_model::param("frame_s");
    hit_start = kabrel_model::param("hit_start_s");
    vref = kabrel_model::param("vref_v");
    sigma = kabrel_model::param("offset_sigma_v");
    charge = kabrel_model::real_setting("charge_ac") * 1e-18;
    threshold = kabrel_model::real_setting("threshold_mv") * 1e-3;
    sigmas = kabrel_model::real_setting("offset_sigmas");
    range_b = kabrel_model::setting("range", 0) != 0;
    seed = kabrel_model::setting("seed", 1);
    vth = vref - threshold;
    shift_toward = sigmas * sigma;
    shift_away = -sigmas * sigma;
    steps_per_frame = longint'(frame / step + 0.5);
    fire_step = longint'(hit_start / step + 0.5);
    listed = $value$plusargs("pattern=%s", pattern_path);
    if (listed) begin
      int fd, bit_value;
      fd = $fopen(pattern_path, "r");
      if (fd == 0) $fatal(1, "kabrel model: cannot open pattern %s", pattern_path);
      listed_count = 0;
      while ($fscanf(fd, "%d", bit_value) == 1) begin
        if (bit_value != 0 && bit_value != 1) $fatal(1, "kabrel model: pattern holds %0d", bit_value);
        if (listed_count == MAX_LISTED) $fatal(1, "kabrel model: pattern longer than %0d frames", MAX_LISTED);
        listed_hits[listed_count] = bit_value[0];
        listed_count++;
      end
      $fclose(fd);
      leadin = kabrel_model::setting("leadin", 0);
      if (longint'(listed_count) <= leadin) $fatal(1, "kabrel model: pattern %s has no counted frame", pattern_path);
      total_frames = longint'(listed_count);
    end else begin
      frames = kabrel_model::setting("frames", 0);
      leadin = kabrel_model::setting("leadin", 0);
      occupancy = kabrel_model::real_setting("occupancy");
      if (frames < 1) $fatal(1, "kabrel model: no +frames= given");
      total_frames = leadin + frames;
    end
    wave_fd = 0;
    wave_first = kabrel_model::setting("wave_first", 0);
    wave_last = wave_first + kabrel_model::setting("wave_frames", 1 << 30) - 1;
    report = kabrel_model::setting("report", 0);
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave_fd = $fopen(wave_path, "w");
      if (wave_fd == 0) $fatal(1, "kabrel model: cannot write %s", wave_path);
      $fdisplay(wave_fd, "time_s csa_v sh_clean_v sh_v dout_toward dout_away");
    end
    state = longint'(seed) ^ 64'h6672616D6573;
    frame_index = 0;
    step_in_frame = 0;
    hit_now = 0;
    fire = 0;
    edges_toward = 0;
    edges_away = 0;
    before_toward = 0;
    before_away = 0;
    wrong_toward = 0; wrong_away = 0; missed_toward = 0; missed_away = 0;
    double_toward = 0; double_away = 0; false_toward = 0; false_away = 0;
    hit_frames = 0; counted = 0; edges_total = 0;
    checksum = 0.0;
  end

  // one frame's verdict for one discriminator
  task automatic judge(input int edges, input logic hit, inout longint wrong,
                       inout longint missed, inout longint doubled, inout longint false_edges);
    if (hit && edges == 0) missed++;
    if (hit && edges > 1) doubled++;
    if (!hit && edges > 0) false_edges++;
    if (edges != (hit ? 1 : 0)) wrong++;
  endtask

  always @(posedge tick) begin
    logic hit, rise_toward, rise_away;
    int e_toward, e_away;
    // frame start: decide the hit
    hit = hit_now;
    if (step_in_frame == 0) begin
      if (listed) hit = listed_hits[frame_index[15:0]];
      else begin
        hit = kabrel_model::uniform(kabrel_model::mix64(state + kabrel_model::GOLDEN)) < occupancy;
        state <= state + kabrel_model::GOLDEN;
      end
      hit_now <= hit;
    end
    fire <= hit && step_in_frame == fire_step - 1;

    // edges of this step; an unknown output stops the run
    if ($isunknown(dout_toward) || $isunknown(dout_away))
      $fatal(1, "kabrel model: unknown DOUT in frame %0d", frame_index);
    rise_toward = dout_toward && !before_toward;
    rise_away = dout_away && !before_away;
    before_toward <= dout_toward;
    before_away <= dout_away;
    e_toward = (step_in_frame == 0 ? 0 : edges_toward) + rise_toward;
    e_away = (step_in_frame == 0 ? 0 : edges_away) + rise_away;
    checksum <= checksum + sh_out;
    if (wave_fd != 0 && frame_index >= wave_first && frame_index <= wave_last)
      $fdisplay(wave_fd, "%.6e %.9e %.9e %.9e %0d %0d", (frame_index * steps_per_frame + step_in_frame) * step,
                csa_out, sh_clean, sh_out, dout_toward, dout_away);

    // frame end: judge it
    if (step_in_frame == steps_per_frame - 1) begin
      if (frame_index >= leadin) begin
        counted++;
        if (hit) hit_frames++;
        edges_total <= edges_total + longint'(e_toward);
        if (report > 0 && (e_toward != (hit ? 1 : 0) || e_away != (hit ? 1 : 0))) begin
          $display("wrong frame %0d: hit %0d, edges %0d toward, %0d away", frame_index, hit, e_toward, e_away);
          report <= report - 1;
        end
        judge(e_toward, hit, wrong_toward, missed_toward, double_toward, false_toward);
        judge(e_away, hit, wrong_away, missed_away, double_away, false_away);
      end
      if (frame_index + 1 == total_frames) begin
        $display("frames = %0d", counted);
        $display("hit_frames = %0d", hit_frames);
        $display("edges_toward = %0d", edges_total + longint'(e_toward));
        $display("errors_toward = %0d", wrong_toward);
        $display("errors_away = %0d", wrong_away);
        $display("missed_toward = %0d", missed_toward);
        $display("missed_away = %0d", missed_away);
        $display("double_toward = %0d", double_toward);
        $display("double_away = %0d", double_away);
        $display("false_toward = %0d", false_toward);
        $display("false_away = %0d", false_away);
        $display("checksum_v = %.12e", checksum);
        if (wave_fd != 0) $fclose(wave_fd);
        $finish;
      end
      frame_index <= frame_index + 1;
      step_in_frame <= 0;
    end else step_in_frame <= step_in_frame + 1;
    edges_toward <= e_toward;
    edges_away <= e_away;
  end
endmodule
