// Icarus top: the frame runner stepped by a free-running tick of half a model step per phase.
`timescale 1fs / 1fs

module tb_kabrel;
  logic tick = 0;
  longint half_step_fs;

  kabrel_frames run (.tick(tick));

  initial begin
    half_step_fs = longint'(kabrel_model::param("step_s") * 0.5e15 + 0.5);
    forever #(half_step_fs) tick = ~tick;
  end
endmodule
