// Feedback clock domain of pll_ctrl: reference watchdog and race counter.
module pll_ctrl_fb (
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        ref_div4,      // reference divided by four
  input  logic        race,          // race window from the ref domain
  output logic        fb_div4,
  output logic        race_fb,
  output logic [10:0] race_count,
  output logic        ref_missing
);

  localparam int WATCHDOG_CYCLES = 8;

  logic       fb_rst_n;
  logic [1:0] fb_phase;
  logic       ref_div4_fb, ref_div4_last;
  logic [3:0] quiet;
  logic       counting;

  reset_sync u_reset (.clk(fb_clk), .arst_n(rst_n), .rst_n(fb_rst_n));

  // FB DIVIDED BY FOUR
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) fb_phase <= '0;
    else fb_phase <= fb_phase + 2'd1;

  assign fb_div4 = fb_phase[1];

  // REFERENCE WATCHDOG
  sync_bit u_ref_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(ref_div4), .q(ref_div4_fb));

  wire ref_toggle = ref_div4_fb ^ ref_div4_last;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_div4_last <= 1'b0;
      quiet <= '0;
      ref_missing <= 1'b0;
    end else begin
      ref_div4_last <= ref_div4_fb;
      if (ref_toggle) quiet <= '0;
      else if (quiet != 4'(WATCHDOG_CYCLES)) quiet <= quiet + 4'd1;
      ref_missing <= !ref_toggle && quiet >= 4'(WATCHDOG_CYCLES - 1);
    end

  // RACE COUNTER
  sync_bit u_race_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(race), .q(race_fb));

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      counting <= 1'b0;
      race_count <= '0;
    end else begin
      counting <= race_fb;
      if (race_fb && !counting) race_count <= 11'd1;
      else if (race_fb && race_count != '1) race_count <= race_count + 11'd1;
    end

endmodule
