// PRBS7/PRBS15 checker with a free-running reference and classed error counters.
// A restart loads the reference from received bits, and the lock is accepted when the next 256
// bits hold fewer than 32 errors. From then on the reference runs free, so each wrong bit is
// counted once and classed by the reference's own history. A 256-bit block with more than 64
// errors re-seeds it, up to a limit, after which lock_fail is raised.
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word16,
  input  logic        prbs15,
  input  logic        restart,
  input  logic        relock_en,
  input  logic [3:0]  seed_limit,
  input  logic        clear,
  input  logic        count_en,
  output logic        locked,
  output logic        lock_fail,
  output logic [3:0]  seeds,
  output logic [15:0] err_total,
  output logic [15:0] err_after1,
  output logic [15:0] err_after0,
  output logic [15:0] err_run0,
  output logic [15:0] err_run1,
  output logic [15:0] words
);

  typedef enum logic [2:0] {
    C_IDLE,
    C_SEED,
    C_ACCEPT,
    C_LOCKED,
    C_FAIL
  } check_state_t;

  localparam logic [8:0] ACCEPT_LIMIT = 9'd32;
  localparam logic [8:0] LOST_LIMIT   = 9'd64;

  check_state_t state;
  logic [31:11] bits;        // this word's reference in [31:16], the five bits before it below
  logic         last_wrong;  // last bit of the previous word was received wrong
  logic [3:0]   block_words;
  logic [8:0]   block_errors;

  // reference and error classes of this word
  logic [15:0] reference;
  logic [15:0] wrong;
  logic [4:0]  n_total;
  logic [4:0]  n_after1;
  logic [4:0]  n_after0;
  logic [4:0]  n_run0;
  logic [4:0]  n_run1;

  // The next word's reference is worked out a cycle ahead, from the 15 bits before it (the
  // received ones when seeding), so that the word's own cycle holds only the compare and the
  // counts. The recurrence is unrolled in vector slices, PRBS7 b[n] = b[n-6] ^ b[n-7] and
  // PRBS15 b[n] = b[n-14] ^ b[n-15], so each slice only uses bits already known.
  logic [15:1]  history;     // the 15 reference bits before the next word, newest in bit 15
  logic [31:11] next_bits;
  logic [31:9]  bits7;
  logic [31:1]  bits15;

  assign history       = (state == C_SEED) ? word16[15:1] : bits[31:17];
  assign bits7[15:9]   = history[15:9];
  assign bits7[21:16]  = bits7[15:10] ^ bits7[14:9];
  assign bits7[27:22]  = bits7[21:16] ^ bits7[20:15];
  assign bits7[31:28]  = bits7[25:22] ^ bits7[24:21];
  assign bits15[15:1]  = history;
  assign bits15[29:16] = bits15[15:2] ^ bits15[14:1];
  assign bits15[31:30] = bits15[17:16] ^ bits15[16:15];

  assign next_bits = prbs15 ? bits15[31:11] : bits7[31:11];
  assign reference = bits[31:16];
  assign wrong     = word16 ^ reference;

  // Classes come from the reference, never from the received bits, and a bit whose
  // predecessor was received wrong was decided against the other threshold, so it is left out.
  logic [15:0] counted;
  logic [15:0] after1;
  logic [15:0] run0;
  logic [15:0] run1;

  assign counted = wrong & ~{wrong[14:0], last_wrong};
  assign after1  = bits[30:15];
  assign run0    = ~(bits[31:16] | bits[30:15] | bits[29:14] | bits[28:13] | bits[27:12]
                   | bits[26:11]);
  assign run1    = bits[31:16] & bits[30:15] & bits[29:14] & bits[28:13] & bits[27:12]
                 & bits[26:11];

  assign n_total  = 5'($countones(wrong));
  assign n_after1 = 5'($countones(counted & after1));
  assign n_after0 = 5'($countones(counted & ~after1));
  assign n_run0   = 5'($countones(counted & run0));
  assign n_run1   = 5'($countones(counted & run1));

  // The class counts are registered and added a cycle later, because the reference, the count
  // and the add in one cycle miss setup at ss. The counters and the lock lag the word by two.
  logic       scored;
  logic       scored_end;
  logic       tally;
  logic [4:0] total_q;
  logic [4:0] after1_q;
  logic [4:0] after0_q;
  logic [4:0] run0_q;
  logic [4:0] run1_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scored     <= 1'b0;
      scored_end <= 1'b0;
      tally      <= 1'b0;
      total_q    <= '0;
      after1_q   <= '0;
      after0_q   <= '0;
      run0_q     <= '0;
      run1_q     <= '0;
    end else begin
      scored     <= !restart && (state == C_ACCEPT || state == C_LOCKED);
      scored_end <= (block_words == 4'd15);
      tally      <= count_en && locked && !clear;
      total_q    <= n_total;
      after1_q   <= n_after1;
      after0_q   <= n_after0;
      run0_q     <= n_run0;
      run1_q     <= n_run1;
    end
  end

  // lock
  logic [8:0] block_sum;
  logic       block_end;
  logic       may_seed;

  assign block_sum = block_errors + 9'(total_q);
  assign block_end = scored && scored_end;
  assign may_seed  = (seeds < seed_limit);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= C_IDLE;
      bits         <= '0;
      last_wrong   <= 1'b0;
      block_words  <= '0;
      block_errors <= '0;
      seeds        <= '0;
    end else if (restart) begin
      state <= C_SEED;
      seeds <= '0;
    end else begin
      case (state)
        C_SEED: begin
          if (may_seed) begin
            bits         <= next_bits;
            last_wrong   <= 1'b0;
            block_words  <= '0;
            block_errors <= '0;
            seeds        <= seeds + 4'd1;
            state        <= C_ACCEPT;
          end else begin
            state <= C_FAIL;
          end
        end

        // A block ends here a cycle after its last word, while the first word of the next
        // block is already being scored.
        C_ACCEPT, C_LOCKED: begin
          bits        <= next_bits;
          last_wrong  <= wrong[15];
          block_words <= block_words + 4'd1;
          if (scored) block_errors <= block_end ? '0 : block_sum;
          if (block_end) begin
            if (state == C_ACCEPT) begin
              if (block_sum < ACCEPT_LIMIT) state <= C_LOCKED;
              else                          state <= C_SEED;
            end else if (relock_en && block_sum > LOST_LIMIT) begin
              state <= C_SEED;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign locked    = (state == C_LOCKED);
  assign lock_fail = (state == C_FAIL);

  // saturating counters, each sum one bit wider than its counter
  logic [16:0] sum_total;
  logic [16:0] sum_after1;
  logic [16:0] sum_after0;
  logic [16:0] sum_run0;
  logic [16:0] sum_run1;
  logic [16:0] sum_words;

  assign sum_total  = {1'b0, err_total} + 17'(total_q);
  assign sum_after1 = {1'b0, err_after1} + 17'(after1_q);
  assign sum_after0 = {1'b0, err_after0} + 17'(after0_q);
  assign sum_run0   = {1'b0, err_run0} + 17'(run0_q);
  assign sum_run1   = {1'b0, err_run1} + 17'(run1_q);
  assign sum_words  = {1'b0, words} + 17'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      err_total  <= '0;
      err_after1 <= '0;
      err_after0 <= '0;
      err_run0   <= '0;
      err_run1   <= '0;
      words      <= '0;
    end else if (clear) begin
      err_total  <= '0;
      err_after1 <= '0;
      err_after0 <= '0;
      err_run0   <= '0;
      err_run1   <= '0;
      words      <= '0;
    end else if (tally) begin
      err_total  <= sum_total[16] ? '1 : sum_total[15:0];
      err_after1 <= sum_after1[16] ? '1 : sum_after1[15:0];
      err_after0 <= sum_after0[16] ? '1 : sum_after0[15:0];
      err_run0   <= sum_run0[16] ? '1 : sum_run0[15:0];
      err_run1   <= sum_run1[16] ? '1 : sum_run1[15:0];
      words      <= sum_words[16] ? '1 : sum_words[15:0];
    end
  end

endmodule
