// Slow noisy edge into the discriminator model: counts DOUT's rising edges (design review R7).

`timescale 1fs / 1fs

module tb_disc_edge;
  logic tick = 0;
  logic out;
  real vth, sh, shift;
  longint step_count, rising;
  longint unsigned state;
  logic was_high;

  kabrel_disc disc (.tick(tick), .inp(vth), .inn(sh), .shift(shift), .out(out));

  initial begin
    vth = 0.61;
    sh = 0.70;
    shift = 0.0;
    step_count = 0;
    rising = 0;
    was_high = 0;
    state = 64'd12345;
    forever #12500 tick = ~tick;
  end

  // sh falls 0.2 mV/ns through the trip, with +-10 mV of noise drawn each 25 ps step
  always @(posedge tick) begin
    state = state + kabrel_model::GOLDEN;
    sh <= 0.66 - 0.2e-3 * step_count * 0.025
          + 0.02 * (kabrel_model::uniform(kabrel_model::mix64(state)) - 0.5);
    if (out && !was_high) rising = rising + 1;
    was_high <= out;
    step_count <= step_count + 1;
    if (step_count == 40000) begin
      $display("edges = %0d", rising);
      $finish;
    end
  end
endmodule
