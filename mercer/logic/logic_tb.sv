// cocotb top of pll_ctrl, with the controls for the loop model gathered on one bus.
module logic_tb (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        wide,
  input  logic        above,
  input  logic        below,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic [5:0]  band,
  output logic [2:0]  icp,
  output logic [2:0]  rsel,
  output logic        hold,
  output logic        pfd_en,
  output logic        clr,
  output logic        lock,
  output logic [15:0] controls
);

  pll_ctrl dut (
    .ref_clk, .fb_clk, .rst_n, .wide, .above, .below, .clr, .pclk, .psel, .penable, .pwrite,
    .paddr, .pwdata, .prdata, .band, .icp, .rsel, .hold, .pfd_en, .lock
  );

  assign controls = {band, icp, rsel, hold, pfd_en, clr, lock};

endmodule
