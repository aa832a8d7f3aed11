// Register block of pll_ctrl on the APB clock.
module pll_ctrl_apb (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       start_toggle,
  output logic       band_override,
  output logic       auto_relock,
  output logic [5:0] band_code,
  output logic [2:0] icp,
  output logic [2:0] rsel,
  input  logic       lock,             // ref domain from here on
  input  logic       busy,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [5:0] found_band,       // steady when band_toggle moves
  input  logic [7:0] last_count,       // steady when count_toggle moves
  input  logic       band_toggle,
  input  logic       count_toggle,
  input  logic       loss_toggle,
  input  logic       ref_missing       // fb domain
);

  `include "pll_ctrl_regs.svh"

  logic       p_rst_n;
  logic       lock_sync, busy_sync, done_sync, fail_sync;
  logic       band_sync, band_last, count_sync, count_last;
  logic       loss_sync, loss_last, missing_sync, missing_last;
  logic       lol;
  logic [5:0] band_found;
  logic [7:0] count;
  logic [7:0] status, read_data;

  reset_sync u_reset (.clk(pclk), .arst_n(rst_n), .rst_n(p_rst_n));

  // STATUS SYNCHRONISERS
  sync_bit u_lock_sync (.clk(pclk), .rst_n(p_rst_n), .d(lock), .q(lock_sync));
  sync_bit u_busy_sync (.clk(pclk), .rst_n(p_rst_n), .d(busy), .q(busy_sync));
  sync_bit u_done_sync (.clk(pclk), .rst_n(p_rst_n), .d(cal_done), .q(done_sync));
  sync_bit u_fail_sync (.clk(pclk), .rst_n(p_rst_n), .d(cal_fail), .q(fail_sync));
  sync_bit u_band_sync (.clk(pclk), .rst_n(p_rst_n), .d(band_toggle), .q(band_sync));
  sync_bit u_count_sync (.clk(pclk), .rst_n(p_rst_n), .d(count_toggle), .q(count_sync));
  sync_bit u_loss_sync (.clk(pclk), .rst_n(p_rst_n), .d(loss_toggle), .q(loss_sync));
  sync_bit u_missing_sync (.clk(pclk), .rst_n(p_rst_n), .d(ref_missing), .q(missing_sync));

  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) begin
      band_last <= 1'b0;
      count_last <= 1'b0;
      loss_last <= 1'b0;
      missing_last <= 1'b0;
      band_found <= BAND_FOUND_CODE_RESET;
      count <= COUNT_VALUE_RESET;
    end else begin
      band_last <= band_sync;
      count_last <= count_sync;
      loss_last <= loss_sync;
      missing_last <= missing_sync;
      if (band_sync != band_last) band_found <= found_band;
      if (count_sync != count_last) count <= last_count;
    end

  // REGISTERS
  wire write = psel && penable && pwrite;
  wire lol_set = (loss_sync != loss_last) || (missing_sync && !missing_last);

  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) begin
      start_toggle <= 1'b0;
      band_override <= CTRL_BAND_OVERRIDE_RESET;
      auto_relock <= CTRL_AUTO_RELOCK_RESET;
      band_code <= BAND_CODE_RESET;
      icp <= LOOP_ICP_RESET;
      rsel <= LOOP_RSEL_RESET;
      lol <= STATUS_LOL_RESET;
    end else begin
      if (write && paddr == ADDR_CTRL) begin
        if (pwdata[CTRL_START_LSB]) start_toggle <= !start_toggle;
        band_override <= pwdata[CTRL_BAND_OVERRIDE_LSB];
        auto_relock <= pwdata[CTRL_AUTO_RELOCK_LSB];
      end
      if (write && paddr == ADDR_BAND) band_code <= pwdata[BAND_CODE_LSB +: BAND_CODE_WIDTH];
      if (write && paddr == ADDR_LOOP) begin
        icp <= pwdata[LOOP_ICP_LSB +: LOOP_ICP_WIDTH];
        rsel <= pwdata[LOOP_RSEL_LSB +: LOOP_RSEL_WIDTH];
      end
      if (lol_set) lol <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[STATUS_LOL_LSB]) lol <= 1'b0;
    end

  // READ DATA
  always_comb begin
    status = '0;
    status[STATUS_LOCK_LSB] = lock_sync;
    status[STATUS_LOL_LSB] = lol;
    status[STATUS_CAL_DONE_LSB] = done_sync;
    status[STATUS_CAL_FAIL_LSB] = fail_sync;
    status[STATUS_REF_PRESENT_LSB] = !missing_sync;
    status[STATUS_BUSY_LSB] = busy_sync;

    read_data = '0;
    case (paddr)
      ADDR_CTRL: begin
        read_data[CTRL_BAND_OVERRIDE_LSB] = band_override;
        read_data[CTRL_AUTO_RELOCK_LSB] = auto_relock;
      end
      ADDR_BAND: read_data[BAND_CODE_LSB +: BAND_CODE_WIDTH] = band_code;
      ADDR_LOOP: begin
        read_data[LOOP_ICP_LSB +: LOOP_ICP_WIDTH] = icp;
        read_data[LOOP_RSEL_LSB +: LOOP_RSEL_WIDTH] = rsel;
      end
      ADDR_STATUS: read_data = status;
      ADDR_BAND_FOUND: read_data[BAND_FOUND_CODE_LSB +: BAND_FOUND_CODE_WIDTH] = band_found;
      ADDR_COUNT: read_data[COUNT_VALUE_LSB +: COUNT_VALUE_WIDTH] = count;
      default: ;
    endcase
  end

  // Read data is registered in the setup phase, so prdata is a flop output and is
  // valid throughout the access phase.
  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) prdata <= '0;
    else if (psel && !penable) prdata <= read_data;

endmodule
