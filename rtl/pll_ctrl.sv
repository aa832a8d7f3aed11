// Band search, hold, lock detection, watchdog and registers of mercer-quad.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       wide,
  input  logic       above,
  input  logic       below,
  output logic       clr,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic [5:0] band,
  output logic [2:0] icp,
  output logic [2:0] rsel,
  output logic       hold,
  output logic       pfd_en,
  output logic       lock
);

  logic        ref_div4, fb_div4, race, race_fb, ref_missing;
  logic [10:0] race_count;
  logic        start_toggle, band_override, auto_relock;
  logic [5:0]  band_code, found_band;
  logic [7:0]  last_count;
  logic        busy, cal_done, cal_fail, band_toggle, count_toggle, loss_toggle;

  pll_ctrl_ref u_ref (
    .ref_clk, .rst_n, .ref_missing, .wide, .above, .below, .clr, .ref_div4, .fb_div4,
    .race, .race_fb, .race_count, .start_toggle, .band_override, .auto_relock, .band_code,
    .band, .hold, .pfd_en, .lock, .busy, .cal_done, .cal_fail, .found_band, .last_count,
    .count_toggle, .band_toggle, .loss_toggle
  );

  pll_ctrl_fb u_fb (
    .fb_clk, .rst_n, .ref_div4, .race, .fb_div4, .race_fb, .race_count, .ref_missing
  );

  pll_ctrl_apb u_apb (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .start_toggle,
    .band_override, .auto_relock, .band_code, .icp, .rsel, .lock, .busy, .cal_done,
    .cal_fail, .found_band, .last_count, .band_toggle, .count_toggle, .loss_toggle, .ref_missing
  );

endmodule
