module ostinato_logic (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       det_early,
  input  logic [3:0] reg_address,
  input  logic [7:0] reg_write_data,
  input  logic       reg_write,
  output logic [7:0] reg_read_data,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic       cp_preset,
  output logic       cp_hold,
  output logic       line_en,
  output logic       gate_en,
  output logic       ready,
  output logic       locked,
  output logic       lor,
  output logic       band_fail,
  output logic       trim_fail,
  output logic [2:0] state
);

  logic       rst_ref_n;
  logic       rst_fb_n;
  logic [3:0] reference_gray;
  logic [3:0] feedback_gray;
  logic       reference_lost_fb;
  logic       reference_lost;
  logic       det_early_sync;
  logic [3:0] feedback_step;
  logic       feedback_stopped;
  logic       lock_enable;
  logic       quick_stop;
  logic       lock_lost;
  logic       restart;
  logic       clk_en;
  logic       force_band;
  logic       force_trim;
  logic [2:0] forced_band;
  logic [4:0] forced_trim;
  logic [2:0] band_code;
  logic [4:0] trim_code;
  logic       hold_ref;
  logic       gate_ref;

  // resets
  reset_synchroniser u_reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_synchroniser u_reset_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // each domain counts its own edges for the other to watch
  gray_counter u_reference_count (.clk(ref_clk), .rst_n(rst_ref_n), .gray(reference_gray));
  gray_counter u_feedback_count  (.clk(fb_clk),  .rst_n(rst_fb_n),  .gray(feedback_gray));

  reference_watch u_reference_watch (
    .fb_clk        (fb_clk),
    .rst_n         (rst_fb_n),
    .reference_gray(reference_gray),
    .reference_lost(reference_lost_fb)
  );

  feedback_watch u_feedback_watch (
    .ref_clk         (ref_clk),
    .rst_n           (rst_ref_n),
    .feedback_gray   (feedback_gray),
    .quick_stop      (quick_stop),
    .feedback_step   (feedback_step),
    .feedback_stopped(feedback_stopped)
  );

  // crossings into the reference domain
  synchroniser #(.WIDTH(1), .RESET_VALUE(1'b1)) u_lost_sync (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .d    (reference_lost_fb),
    .q    (reference_lost)
  );

  synchroniser #(.WIDTH(1)) u_detector_sync (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .d    (det_early),
    .q    (det_early_sync)
  );

  lock_detector u_lock_detector (
    .ref_clk      (ref_clk),
    .rst_n        (rst_ref_n),
    .enable       (lock_enable),
    .feedback_step(feedback_step),
    .locked       (locked),
    .lock_lost    (lock_lost)
  );

  sequencer u_sequencer (
    .ref_clk         (ref_clk),
    .rst_n           (rst_ref_n),
    .reference_lost  (reference_lost),
    .feedback_step   (feedback_step),
    .feedback_stopped(feedback_stopped),
    .locked          (locked),
    .lock_lost       (lock_lost),
    .det_early       (det_early_sync),
    .restart         (restart),
    .clk_en          (clk_en),
    .force_band      (force_band),
    .force_trim      (force_trim),
    .forced_band     (forced_band),
    .forced_trim     (forced_trim),
    .band_code       (band_code),
    .trim_code       (trim_code),
    .cp_preset       (cp_preset),
    .cp_hold         (hold_ref),
    .line_en         (line_en),
    .gate_en         (gate_ref),
    .lock_enable     (lock_enable),
    .quick_stop      (quick_stop),
    .ready           (ready),
    .band_fail       (band_fail),
    .trim_fail       (trim_fail),
    .state           (state)
  );

  registers u_registers (
    .ref_clk       (ref_clk),
    .rst_n         (rst_ref_n),
    .reg_address   (reg_address),
    .reg_write_data(reg_write_data),
    .reg_write     (reg_write),
    .reg_read_data (reg_read_data),
    .band          (band),
    .trim          (trim),
    .locked        (locked),
    .reference_lost(reference_lost),
    .ready         (ready),
    .band_fail     (band_fail),
    .trim_fail     (trim_fail),
    .state         (state),
    .restart       (restart),
    .clk_en        (clk_en),
    .force_band    (force_band),
    .force_trim    (force_trim),
    .forced_band   (forced_band),
    .forced_trim   (forced_trim),
    .lor           (lor)
  );

  // codes in use
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      band <= 3'd4;
      trim <= 5'd16;
    end else begin
      band <= band_code;
      trim <= trim_code;
    end
  end

  // The reference watch holds the pump and stops the gate from the feedback
  // domain, because the reference domain has no clock once the reference stops.
  assign cp_hold = hold_ref | reference_lost_fb;
  assign gate_en = gate_ref & ~reference_lost_fb;

endmodule
