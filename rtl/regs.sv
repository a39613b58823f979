// Register block: bus access, the codes of the slice and the three tap addresses.
// VREF, W_PU and W_PD are held as the specification names them, and the taps a_ref, a_hi and
// a_lo are computed from them into output flops, so the three move together on one edge. While
// the sequencer runs, its own codes (or, while it scans one threshold, its own taps) drive the
// outputs, and its results are loaded into the registers when it finishes.
module regs
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,

  // to the slice
  output logic [6:0]  a_ref,
  output logic [6:0]  a_hi,
  output logic [6:0]  a_lo,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic        cal_en,

  // checker settings and status
  output logic        prbs15,
  output logic        relock_en,
  output logic [3:0]  seed_limit,
  output logic        user_count_en,
  output logic        user_restart,
  output logic        user_clear,
  input  logic        locked,
  input  logic        lock_fail,
  input  logic [3:0]  seeds,
  input  logic [15:0] err_total,
  input  logic [15:0] err_after1,
  input  logic [15:0] err_after0,
  input  logic [15:0] err_run0,
  input  logic [15:0] err_run1,
  input  logic [15:0] words,

  // sequencer settings
  output logic        train_start,
  output logic [7:0]  settle,
  output logic [11:0] window,
  output logic [29:0] budgets,

  // sequencer codes and results
  input  logic        train_busy,
  input  logic        train_done,
  input  logic [2:0]  train_step,
  input  logic        train_cal_en,
  input  logic        train_taps_own,
  input  logic [6:0]  train_a_ref,
  input  logic [6:0]  train_a_hi,
  input  logic [6:0]  train_a_lo,
  input  logic [5:0]  train_vref,
  input  logic [3:0]  train_w_pu,
  input  logic [3:0]  train_w_pd,
  input  logic [23:0] train_trims,
  input  logic        train_load,
  input  logic [10:0] train_flags,
  input  logic [3:0]  train_offset_flags,
  input  logic [6:0]  anchor_low,
  input  logic [6:0]  anchor_high,
  input  logic [5:0]  open_low,
  input  logic [5:0]  open_high,
  input  logic [6:0]  range_pu,
  input  logic [6:0]  range_pd,
  input  logic [31:0] train_cycles
);

  // registers
  logic [5:0]  vref;
  logic [3:0]  w_pu;
  logic [3:0]  w_pd;
  logic [5:0]  trim [4];
  logic        user_cal_en;

  logic write;
  assign write = we && !train_busy;

  // no register holds bit 15
  logic unused_wdata;
  assign unused_wdata = wdata[15];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vref          <= VREF_RESET;
      w_pu          <= '0;
      w_pd          <= '0;
      for (int k = 0; k < 4; k++) trim[k] <= TRIM_MID;
      prbs15        <= 1'b1;
      relock_en     <= 1'b1;
      user_count_en <= 1'b0;
      user_cal_en   <= 1'b0;
      settle        <= 8'd16;
      window        <= 12'd2048;
      budgets       <= {6{BUDGET_LOG_RESET}};
      seed_limit    <= 4'd8;
    end else if (train_load) begin
      vref <= train_vref;
      w_pu <= train_w_pu;
      w_pd <= train_w_pd;
      for (int k = 0; k < 4; k++) trim[k] <= train_trims[6 * k +: 6];
    end else if (write) begin
      case (addr)
        ADDR_CONTROL: begin
          prbs15        <= wdata[0];
          relock_en     <= wdata[1];
          user_count_en <= wdata[2];
          user_cal_en   <= wdata[3];
        end
        ADDR_VREF:       vref       <= wdata[5:0];
        ADDR_W_PU:       w_pu       <= wdata[3:0];
        ADDR_W_PD:       w_pd       <= wdata[3:0];
        ADDR_TRIM0:      trim[0]    <= wdata[5:0];
        ADDR_TRIM1:      trim[1]    <= wdata[5:0];
        ADDR_TRIM2:      trim[2]    <= wdata[5:0];
        ADDR_TRIM3:      trim[3]    <= wdata[5:0];
        ADDR_SETTLE:     settle     <= wdata[7:0];
        ADDR_WINDOW:     window     <= (wdata[11:0] == 12'd0) ? 12'd1 : wdata[11:0];
        ADDR_BUDGET_1_3: budgets[14:0]  <= wdata[14:0];
        ADDR_BUDGET_4_6: budgets[29:15] <= wdata[14:0];
        ADDR_SEED_LIMIT: seed_limit <= wdata[3:0];
        default: ;
      endcase
    end
  end

  // command pulses
  logic command;
  assign command = we && (addr == ADDR_COMMAND);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_start  <= 1'b0;
      user_restart <= 1'b0;
      user_clear   <= 1'b0;
    end else begin
      train_start  <= command && wdata[0] && !train_busy;
      user_restart <= command && wdata[1] && !train_busy;
      user_clear   <= command && wdata[2] && !train_busy;
    end
  end

  // taps and trims to the slice
  logic [5:0] vref_now;
  logic [3:0] w_pu_now;
  logic [3:0] w_pd_now;

  assign vref_now = train_busy ? train_vref : vref;
  assign w_pu_now = train_busy ? train_w_pu : w_pu;
  assign w_pd_now = train_busy ? train_w_pd : w_pd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_ref  <= TAP_OFFSET + 7'(VREF_RESET);
      a_hi   <= TAP_OFFSET + 7'(VREF_RESET);
      a_lo   <= TAP_OFFSET + 7'(VREF_RESET);
      trim0  <= TRIM_MID;
      trim1  <= TRIM_MID;
      trim2  <= TRIM_MID;
      trim3  <= TRIM_MID;
      cal_en <= 1'b0;
    end else begin
      if (train_busy && train_taps_own) begin
        a_ref <= train_a_ref;
        a_hi  <= train_a_hi;
        a_lo  <= train_a_lo;
      end else begin
        a_ref <= TAP_OFFSET + 7'(vref_now);
        a_hi  <= TAP_OFFSET + 7'(vref_now) + 7'(w_pu_now);
        a_lo  <= TAP_OFFSET + 7'(vref_now) - 7'(w_pd_now);
      end
      trim0  <= train_busy ? train_trims[5:0]   : trim[0];
      trim1  <= train_busy ? train_trims[11:6]  : trim[1];
      trim2  <= train_busy ? train_trims[17:12] : trim[2];
      trim3  <= train_busy ? train_trims[23:18] : trim[3];
      cal_en <= train_busy ? train_cal_en : user_cal_en;
    end
  end

  // read back, one clock after re
  logic [15:0] read_value;

  always_comb begin
    case (addr)
      ADDR_CONTROL:     read_value = {12'd0, user_cal_en, user_count_en, relock_en, prbs15};
      ADDR_STATUS:      read_value = {4'd0, seeds, 1'b0, train_step, lock_fail, locked,
                                      train_done, train_busy};
      ADDR_FLAGS:       read_value = {5'd0, train_flags};
      ADDR_OFFSET_FLAG: read_value = {12'd0, train_offset_flags};
      ADDR_VREF:        read_value = {10'd0, vref};
      ADDR_W_PU:        read_value = {12'd0, w_pu};
      ADDR_W_PD:        read_value = {12'd0, w_pd};
      ADDR_TAP_REF:     read_value = {9'd0, a_ref};
      ADDR_TAP_HI:      read_value = {9'd0, a_hi};
      ADDR_TAP_LO:      read_value = {9'd0, a_lo};
      ADDR_TRIM0:       read_value = {10'd0, trim[0]};
      ADDR_TRIM1:       read_value = {10'd0, trim[1]};
      ADDR_TRIM2:       read_value = {10'd0, trim[2]};
      ADDR_TRIM3:       read_value = {10'd0, trim[3]};
      ADDR_SETTLE:      read_value = {8'd0, settle};
      ADDR_WINDOW:      read_value = {4'd0, window};
      ADDR_BUDGET_1_3:  read_value = {1'b0, budgets[14:0]};
      ADDR_BUDGET_4_6:  read_value = {1'b0, budgets[29:15]};
      ADDR_SEED_LIMIT:  read_value = {12'd0, seed_limit};
      ADDR_ERR_TOTAL:   read_value = err_total;
      ADDR_ERR_AFTER1:  read_value = err_after1;
      ADDR_ERR_AFTER0:  read_value = err_after0;
      ADDR_ERR_RUN0:    read_value = err_run0;
      ADDR_ERR_RUN1:    read_value = err_run1;
      ADDR_WORDS:       read_value = words;
      ADDR_ANCHOR_LOW:  read_value = {9'd0, anchor_low};
      ADDR_ANCHOR_HIGH: read_value = {9'd0, anchor_high};
      ADDR_OPEN_LOW:    read_value = {10'd0, open_low};
      ADDR_OPEN_HIGH:   read_value = {10'd0, open_high};
      ADDR_RANGE_PU:    read_value = {9'd0, range_pu};
      ADDR_RANGE_PD:    read_value = {9'd0, range_pd};
      ADDR_CYCLES_LOW:  read_value = train_cycles[15:0];
      ADDR_CYCLES_HIGH: read_value = train_cycles[31:16];
      default:          read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)  rdata <= '0;
    else if (re) rdata <= read_value;
  end

endmodule
