// Reset test of pll_ctrl: counts unknown output bits at every reference cycle.
module reset_tb;

  localparam int RESET_CYCLES = 20;
  localparam int RUN_CYCLES = 2000;

  logic       ref_clk = 1'b0, fb_clk = 1'b0, pclk = 1'b0;
  logic       rst_n;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  wire  [7:0] prdata;
  wire  [5:0] band;
  wire  [2:0] icp, rsel;
  wire        clr, hold, pfd_en, lock;
  int         unknowns = 0;
  int         cycles = 0;

  pll_ctrl dut (
    .ref_clk, .fb_clk, .rst_n, .wide(1'b0), .above(1'b0), .below(1'b0), .clr, .pclk, .psel,
    .penable, .pwrite, .paddr, .pwdata, .prdata, .band, .icp, .rsel, .hold, .pfd_en, .lock
  );

  // CLOCKS
  // fb runs off the reference rate, so the domains drift against each other.
  always #5.0 ref_clk = !ref_clk;
  always #5.13 fb_clk = !fb_clk;
  always #10.0 pclk = !pclk;

  // UNKNOWN COUNT
  function automatic int unknown_bits(input logic [23:0] outputs);
    int count = 0;
    for (int index = 0; index < 24; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  always @(negedge ref_clk) begin
    unknowns += unknown_bits({prdata, band, icp, rsel, clr, hold, pfd_en, lock});
    cycles++;
  end

  // APB ACCESS
  task automatic access(input logic write, input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= write;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // SEQUENCE
  // rst_n falls just after time 0, so its edge is seen by every flop.
  initial begin
    #0.001 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    rst_n <= 1'b1;

    for (int address = 0; address < 8; address++) access(1'b0, 4'(address), 8'h00);
    access(1'b1, 4'd2, 8'h22);
    access(1'b1, 4'd3, 8'h02);
    access(1'b1, 4'd0, 8'h05);
    for (int address = 0; address < 8; address++) access(1'b0, 4'(address), 8'h00);

    repeat (RUN_CYCLES) @(posedge ref_clk);
    $display("reset_cycles = %0d", cycles);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
