// Logic of the DQ slice: word stage, PRBS checker, registers and training sequencer.
// Received words arrive at 200 MHz from the deserialiser and are paired into 16-bit words on
// the aligned 100 MHz clock, where everything else runs. The sequencer trains the slice through
// the same tap and trim outputs that the registers drive in normal operation.
module dq_logic
  import dq_pkg::*;
(
  input  logic        clk_word,
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  word8,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,
  output logic [6:0]  a_ref,
  output logic [6:0]  a_hi,
  output logic [6:0]  a_lo,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic        cal_en
);

  // reset, asserted at once and released on each clock
  logic [1:0] reset_word_sync;
  logic [1:0] reset_sync;
  logic       rst_word_n;
  logic       rst_clk_n;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) reset_word_sync <= 2'b00;
    else        reset_word_sync <= {reset_word_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_word_n = reset_word_sync[1];
  assign rst_clk_n  = reset_sync[1];

  // words
  logic [15:0] word16;

  word2to1 u_word (
    .clk_word  (clk_word),
    .clk       (clk),
    .rst_word_n(rst_word_n),
    .rst_n     (rst_clk_n),
    .word8     (word8),
    .word16    (word16)
  );

  // checker
  logic        prbs15;
  logic        relock_en;
  logic [3:0]  seed_limit;
  logic        user_count_en;
  logic        user_restart;
  logic        user_clear;
  logic        locked;
  logic        lock_fail;
  logic [3:0]  seeds;
  logic [15:0] err_total;
  logic [15:0] err_after1;
  logic [15:0] err_after0;
  logic [15:0] err_run0;
  logic [15:0] err_run1;
  logic [15:0] words;
  logic        chk_restart;
  logic        chk_clear;
  logic        chk_count_en;
  logic        scanning;
  logic        train_busy;

  // Scans drive the error rate far past the lost-lock limit on purpose, so the checker must
  // not re-seed while the sequencer scans.
  prbs_check u_check (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .word16    (word16),
    .prbs15    (prbs15),
    .restart   (chk_restart || user_restart),
    .relock_en (relock_en && !scanning),
    .seed_limit(seed_limit),
    .clear     (chk_clear || user_clear),
    .count_en  (train_busy ? chk_count_en : user_count_en),
    .locked    (locked),
    .lock_fail (lock_fail),
    .seeds     (seeds),
    .err_total (err_total),
    .err_after1(err_after1),
    .err_after0(err_after0),
    .err_run0  (err_run0),
    .err_run1  (err_run1),
    .words     (words)
  );

  // sequencer
  logic        train_start;
  logic [7:0]  settle;
  logic [11:0] window;
  logic [29:0] budgets;
  logic        train_done;
  logic [2:0]  train_step;
  logic        train_cal_en;
  logic        train_taps_own;
  logic [6:0]  train_a_ref;
  logic [6:0]  train_a_hi;
  logic [6:0]  train_a_lo;
  logic [5:0]  train_vref;
  logic [3:0]  train_w_pu;
  logic [3:0]  train_w_pd;
  logic [23:0] train_trims;
  logic        train_load;
  logic [10:0] train_flags;
  logic [3:0]  train_offset_flags;
  logic [6:0]  anchor_low;
  logic [6:0]  anchor_high;
  logic [5:0]  open_low;
  logic [5:0]  open_high;
  logic [6:0]  range_pu;
  logic [6:0]  range_pd;
  logic [31:0] train_cycles;

  train u_train (
    .clk         (clk),
    .rst_n       (rst_clk_n),
    .start       (train_start),
    .settle      (settle),
    .window      (window),
    .budgets     (budgets),
    .word16      (word16),
    .locked      (locked),
    .lock_fail   (lock_fail),
    .err_total   (err_total),
    .err_after1  (err_after1),
    .err_after0  (err_after0),
    .err_run0    (err_run0),
    .err_run1    (err_run1),
    .chk_restart (chk_restart),
    .chk_clear   (chk_clear),
    .chk_count_en(chk_count_en),
    .scanning    (scanning),
    .busy        (train_busy),
    .done        (train_done),
    .step        (train_step),
    .cal_en      (train_cal_en),
    .taps_own    (train_taps_own),
    .own_ref     (train_a_ref),
    .own_hi      (train_a_hi),
    .own_lo      (train_a_lo),
    .vref        (train_vref),
    .w_pu        (train_w_pu),
    .w_pd        (train_w_pd),
    .trims       (train_trims),
    .load        (train_load),
    .flags       (train_flags),
    .offset_flags(train_offset_flags),
    .anchor_low  (anchor_low),
    .anchor_high (anchor_high),
    .open_low    (open_low),
    .open_high   (open_high),
    .range_pu    (range_pu),
    .range_pd    (range_pd),
    .cycles      (train_cycles)
  );

  // registers
  regs u_regs (
    .clk               (clk),
    .rst_n             (rst_clk_n),
    .addr              (addr),
    .wdata             (wdata),
    .we                (we),
    .re                (re),
    .rdata             (rdata),
    .a_ref             (a_ref),
    .a_hi              (a_hi),
    .a_lo              (a_lo),
    .trim0             (trim0),
    .trim1             (trim1),
    .trim2             (trim2),
    .trim3             (trim3),
    .cal_en            (cal_en),
    .prbs15            (prbs15),
    .relock_en         (relock_en),
    .seed_limit        (seed_limit),
    .user_count_en     (user_count_en),
    .user_restart      (user_restart),
    .user_clear        (user_clear),
    .locked            (locked),
    .lock_fail         (lock_fail),
    .seeds             (seeds),
    .err_total         (err_total),
    .err_after1        (err_after1),
    .err_after0        (err_after0),
    .err_run0          (err_run0),
    .err_run1          (err_run1),
    .words             (words),
    .train_start       (train_start),
    .settle            (settle),
    .window            (window),
    .budgets           (budgets),
    .train_busy        (train_busy),
    .train_done        (train_done),
    .train_step        (train_step),
    .train_cal_en      (train_cal_en),
    .train_taps_own    (train_taps_own),
    .train_a_ref       (train_a_ref),
    .train_a_hi        (train_a_hi),
    .train_a_lo        (train_a_lo),
    .train_vref        (train_vref),
    .train_w_pu        (train_w_pu),
    .train_w_pd        (train_w_pd),
    .train_trims       (train_trims),
    .train_load        (train_load),
    .train_flags       (train_flags),
    .train_offset_flags(train_offset_flags),
    .anchor_low        (anchor_low),
    .anchor_high       (anchor_high),
    .open_low          (open_low),
    .open_high         (open_high),
    .range_pu          (range_pu),
    .range_pd          (range_pd),
    .train_cycles      (train_cycles)
  );

endmodule
