// Training sequencer: offsets, checker lock, VREF anchor, W_PU, W_PD and self-test in turn.
// Every measurement sets codes, waits the settle time plus the pipeline and counts one window of
// words, and each step is a short scan over such measurements. A step that overruns its cycle
// budget sets its own time-out flag and ends the training with no code loaded.
module train
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  settle,
  input  logic [11:0] window,
  input  logic [29:0] budgets,
  input  logic [15:0] word16,

  // checker
  input  logic        locked,
  input  logic        lock_fail,
  input  logic [15:0] err_total,
  input  logic [15:0] err_after1,
  input  logic [15:0] err_after0,
  input  logic [15:0] err_run0,
  input  logic [15:0] err_run1,
  output logic        chk_restart,
  output logic        chk_clear,
  output logic        chk_count_en,
  output logic        scanning,

  // codes
  output logic        busy,
  output logic        done,
  output logic [2:0]  step,
  output logic        cal_en,
  output logic        taps_own,
  output logic [6:0]  own_ref,
  output logic [6:0]  own_hi,
  output logic [6:0]  own_lo,
  output logic [5:0]  vref,
  output logic [3:0]  w_pu,
  output logic [3:0]  w_pd,
  output logic [23:0] trims,
  output logic        load,

  // results
  output logic [10:0] flags,
  output logic [3:0]  offset_flags,
  output logic [6:0]  anchor_low,
  output logic [6:0]  anchor_high,
  output logic [5:0]  open_low,
  output logic [5:0]  open_high,
  output logic [6:0]  range_pu,
  output logic [6:0]  range_pd,
  output logic [31:0] cycles
);

  localparam int FLAG_CLIP_LOW  = 6;
  localparam int FLAG_CLIP_HIGH = 7;
  localparam int FLAG_EMPTY_PU  = 8;
  localparam int FLAG_EMPTY_PD  = 9;
  localparam int FLAG_EMPTY_ST  = 10;

  localparam logic [6:0] LOCK_REF = TAP_OFFSET + 7'(VREF_RESET);
  localparam logic [6:0] LOCK_HI  = LOCK_REF + 7'(W_LOCK);
  localparam logic [6:0] LOCK_LO  = LOCK_REF - 7'(W_LOCK);
  // a held threshold moves out no further than the largest weight
  localparam logic [6:0] HELD_HI_LAST = LOCK_REF + 7'd15;
  localparam logic [6:0] HELD_LO_LAST = LOCK_REF - 7'd15;

  typedef enum logic [4:0] {
    T_IDLE,
    T_OFFSET,
    T_OFFSET_WAIT,
    T_OFFSET_DISTANCE,
    T_OFFSET_END,
    T_LOCK,
    T_LOCK_SETTLE,
    T_LOCK_GAP,
    T_LOCK_WAIT,
    T_LOW,
    T_LOW_WAIT,
    T_HIGH,
    T_HIGH_WAIT,
    T_ANCHOR,
    T_WEIGHT,
    T_WEIGHT_WAIT,
    T_WEIGHT_NEXT,
    T_WEIGHT_DONE,
    T_OPEN,
    T_OPEN_WAIT,
    T_FINISH,
    T_LOAD,
    T_END
  } train_state_t;

  train_state_t state;

  // measurement: settle, clear, count one window, then wait for the checker's counters
  typedef enum logic [2:0] {
    M_IDLE,
    M_SETTLE,
    M_COUNT,
    M_DRAIN,
    M_DONE
  } measure_state_t;

  measure_state_t measure;
  logic           measure_go;
  logic [8:0]     measure_wait;
  logic [11:0]    measure_words;
  logic [13:0]    ones [4];
  logic           measure_done;
  logic           decided_early;
  logic           stop;

  assign stop = (state == T_END);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure       <= M_IDLE;
      measure_wait  <= '0;
      measure_words <= '0;
      for (int k = 0; k < 4; k++) ones[k] <= '0;
    end else if (stop) begin
      measure <= M_IDLE;
    end else begin
      case (measure)
        M_IDLE: begin
          if (measure_go) begin
            measure      <= M_SETTLE;
            measure_wait <= 9'(settle) + 9'(PIPE_CYCLES - 1);
          end
        end

        M_SETTLE: begin
          if (measure_wait == '0) begin
            measure       <= M_COUNT;
            measure_words <= window;
            for (int k = 0; k < 4; k++) ones[k] <= '0;
          end else begin
            measure_wait <= measure_wait - 9'd1;
          end
        end

        M_COUNT: begin
          // unrolled, because Icarus runs a loop here several times slower
          ones[0] <= ones[0] + 14'(word16[0]) + 14'(word16[4])
                             + 14'(word16[8]) + 14'(word16[12]);
          ones[1] <= ones[1] + 14'(word16[1]) + 14'(word16[5])
                             + 14'(word16[9]) + 14'(word16[13]);
          ones[2] <= ones[2] + 14'(word16[2]) + 14'(word16[6])
                             + 14'(word16[10]) + 14'(word16[14]);
          ones[3] <= ones[3] + 14'(word16[3]) + 14'(word16[7])
                             + 14'(word16[11]) + 14'(word16[15]);
          measure_words <= measure_words - 12'd1;
          if (measure_words <= 12'd1 || decided_early) measure <= M_DRAIN;
        end

        // the checker adds a word's errors two cycles after it arrives
        M_DRAIN: measure <= M_DONE;

        default: measure <= M_IDLE;
      endcase
    end
  end

  assign chk_clear    = (measure == M_SETTLE) && (measure_wait == '0);
  assign chk_count_en = (measure == M_COUNT);
  assign measure_done = (measure == M_DONE);

  // offset search state
  logic [2:0]  phase;
  logic [5:0]  trim_now [4];
  logic [5:0]  trim_lo [4];
  logic [5:0]  trim_hi [4];
  logic [13:0] ones_lo [4];
  logic [13:0] ones_hi [4];
  logic [13:0] half;

  // unit k is decided 1 when most of its bits in the window are 1
  assign half = {1'b0, window, 1'b0};

  function automatic logic decided(input logic [13:0] count, input logic [13:0] middle);
    return count > middle;
  endfunction

  function automatic logic [13:0] distance(input logic [13:0] count, input logic [13:0] middle);
    return (count > middle) ? count - middle : middle - count;
  endfunction

  // anchor and weight search state
  logic [6:0] scan_tap;
  logic [5:0] anchor;
  logic [6:0] anchor_tap;
  logic       weight_pd;
  logic [3:0] weight_code;
  logic [6:0] radius;
  logic       side;
  logic       probing;
  logic [6:0] score;
  logic [6:0] previous_score;
  logic [3:0] run_start;
  logic [6:0] best;
  logic [3:0] best_start;
  logic [3:0] best_end;
  logic [5:0] open_try;
  logic       open_first;
  logic       open_down;

  assign anchor_tap = 7'((8'(anchor_low) + 8'(anchor_high) + 8'd1) >> 1);

  // VREF of the next weight measurement and whether it is inside the code range
  logic [7:0] weight_try;
  logic       weight_inside;

  always_comb begin
    if (radius == '0)  weight_try = 8'(anchor);
    else if (!side)    weight_try = 8'(anchor) + 8'(radius);
    else               weight_try = 8'(anchor) - 8'(radius);
    weight_inside = (weight_try <= 8'(VREF_LAST));
  end

  // plateau of the best weight codes
  logic [3:0] run_start_next;
  logic       better;
  logic [6:0] best_next;

  always_comb begin
    run_start_next = (weight_code == '0 || score != previous_score) ? weight_code : run_start;
    better = (score > best)
          || (score == best && (weight_code - run_start_next) > (best_end - best_start));
    best_next = better ? score : best;
  end

  // cycle budget of the current step, 2^n cycles
  logic [24:0] step_cycles;
  logic [4:0]  budget_log;
  logic        over_budget;
  logic        finishing;

  always_comb begin
    case (step)
      STEP_OFFSET:   budget_log = budgets[4:0];
      STEP_LOCK:     budget_log = budgets[9:5];
      STEP_ANCHOR:   budget_log = budgets[14:10];
      STEP_W_PU:     budget_log = budgets[19:15];
      STEP_W_PD:     budget_log = budgets[24:20];
      STEP_SELFTEST: budget_log = budgets[29:25];
      default:       budget_log = BUDGET_LOG_LAST;
    endcase
    if (budget_log > BUDGET_LOG_LAST) budget_log = BUDGET_LOG_LAST;
  end

  // step_cycles counts up from 0 at the start of each step, so it first reaches 2^n where
  // bit n first rises. A step ends there at the latest, and n is at most 24, so the count
  // needs no saturation. A saturating count put its all-ones detection in series with the
  // carry and missed setup at the slow corner by 0.12 ns.
  assign finishing   = (state == T_IDLE) || (state == T_FINISH) || (state == T_LOAD)
                    || (state == T_END);
  assign over_budget = !finishing && step_cycles[budget_log];

  // A scan measurement ends at the first error in the class it watches, because one error
  // already decides it, so only passing codes cost a whole window.
  always_comb begin
    case (state)
      T_LOW_WAIT:    decided_early = (err_run0 != '0)
                                  || (err_after1 != '0 && own_hi != HELD_HI_LAST);
      T_HIGH_WAIT:   decided_early = (err_run1 != '0)
                                  || (err_after0 != '0 && own_lo != HELD_LO_LAST);
      T_WEIGHT_WAIT: decided_early = ((weight_pd ? err_after0 : err_after1) != '0);
      T_OPEN_WAIT:   decided_early = (err_total != '0);
      default:       decided_early = 1'b0;
    endcase
  end

  always_comb begin
    measure_go = 1'b0;
    case (state)
      T_OFFSET, T_LOCK, T_LOW, T_HIGH, T_OPEN: measure_go = 1'b1;
      T_WEIGHT: measure_go = weight_inside;
      default: ;
    endcase
  end

  assign scanning = busy && (step >= STEP_ANCHOR);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= T_IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      step           <= STEP_IDLE;
      step_cycles    <= '0;
      cycles         <= '0;
      cal_en         <= 1'b0;
      taps_own       <= 1'b0;
      own_ref        <= LOCK_REF;
      own_hi         <= LOCK_HI;
      own_lo         <= LOCK_LO;
      vref           <= VREF_RESET;
      w_pu           <= '0;
      w_pd           <= '0;
      load           <= 1'b0;
      chk_restart    <= 1'b0;
      flags          <= '0;
      offset_flags   <= '0;
      anchor_low     <= '0;
      anchor_high    <= '0;
      open_low       <= '0;
      open_high      <= '0;
      range_pu       <= '0;
      range_pd       <= '0;
      phase          <= '0;
      for (int k = 0; k < 4; k++) begin
        trim_now[k] <= TRIM_MID;
        trim_lo[k]  <= '0;
        trim_hi[k]  <= 6'd63;
        ones_lo[k]  <= '0;
        ones_hi[k]  <= '0;
      end
      scan_tap       <= '0;
      anchor         <= VREF_RESET;
      weight_pd      <= 1'b0;
      weight_code    <= '0;
      radius         <= '0;
      side           <= 1'b0;
      probing        <= 1'b0;
      score          <= '0;
      previous_score <= '0;
      run_start      <= '0;
      best           <= '0;
      best_start     <= '0;
      best_end       <= '0;
      open_try       <= '0;
      open_first     <= 1'b0;
      open_down      <= 1'b0;
    end else begin
      load        <= 1'b0;
      chk_restart <= 1'b0;
      if (busy) cycles <= cycles + 32'd1;
      step_cycles <= step_cycles + 25'd1;

      if (over_budget) begin
        flags[4'(step) - 4'd1] <= 1'b1;
        state              <= T_END;
      end else begin
        case (state)
          T_IDLE: begin
            if (start) begin
              busy         <= 1'b1;
              done         <= 1'b0;
              flags        <= '0;
              offset_flags <= '0;
              cycles       <= '0;
              step         <= STEP_OFFSET;
              step_cycles  <= '0;
              cal_en       <= 1'b1;
              taps_own     <= 1'b0;
              vref         <= VREF_RESET;
              w_pu         <= '0;
              w_pd         <= '0;
              phase        <= '0;
              state        <= T_OFFSET;
            end
          end

          // 1: offsets, ends of the trim range first, then six halvings
          T_OFFSET: begin
            for (int k = 0; k < 4; k++) begin
              if (phase == 3'd0)      trim_now[k] <= 6'd0;
              else if (phase == 3'd1) trim_now[k] <= 6'd63;
              else                    trim_now[k] <= 6'((7'(trim_lo[k]) + 7'(trim_hi[k])) >> 1);
            end
            state <= T_OFFSET_WAIT;
          end

          T_OFFSET_WAIT: begin
            if (measure_done) begin
              for (int k = 0; k < 4; k++) begin
                if (phase == 3'd0) begin
                  ones_lo[k] <= ones[k];
                  trim_lo[k] <= 6'd0;
                  trim_hi[k] <= 6'd63;
                end else if (phase == 3'd1) begin
                  ones_hi[k]      <= ones[k];
                  offset_flags[k] <= decided(ones_lo[k], half) == decided(ones[k], half);
                end else if (trim_hi[k] - trim_lo[k] > 6'd1) begin
                  if (decided(ones[k], half) == decided(ones_lo[k], half)) begin
                    trim_lo[k] <= trim_now[k];
                    ones_lo[k] <= ones[k];
                  end else begin
                    trim_hi[k] <= trim_now[k];
                    ones_hi[k] <= ones[k];
                  end
                end
              end
              phase <= phase + 3'd1;
              if (phase == 3'd7) state <= T_OFFSET_DISTANCE;
              else               state <= T_OFFSET;
            end
          end

          // The two counts are replaced by their distances to half here and compared in the
          // next cycle, because both in one cycle miss setup at the slow corner.
          T_OFFSET_DISTANCE: begin
            for (int k = 0; k < 4; k++) begin
              ones_lo[k] <= distance(ones_lo[k], half);
              ones_hi[k] <= distance(ones_hi[k], half);
            end
            state <= T_OFFSET_END;
          end

          T_OFFSET_END: begin
            for (int k = 0; k < 4; k++) begin
              trim_now[k] <= (ones_lo[k] <= ones_hi[k]) ? trim_lo[k] : trim_hi[k];
            end
            if (offset_flags != '0) begin
              flags[STEP_OFFSET - 1] <= 1'b1;
              state                  <= T_END;
            end else begin
              step        <= STEP_LOCK;
              step_cycles <= '0;
              state       <= T_LOCK;
            end
          end

          // 2: lock at an open setting
          T_LOCK: begin
            cal_en <= 1'b0;
            vref   <= VREF_RESET;
            w_pu   <= W_LOCK;
            w_pd   <= W_LOCK;
            state  <= T_LOCK_SETTLE;
          end

          T_LOCK_SETTLE: begin
            if (measure_done) begin
              chk_restart <= 1'b1;
              state       <= T_LOCK_GAP;
            end
          end

          // the checker sees the restart one cycle later, so its old lock is not read
          T_LOCK_GAP: state <= T_LOCK_WAIT;

          T_LOCK_WAIT: begin
            if (locked) begin
              step        <= STEP_ANCHOR;
              step_cycles <= '0;
              taps_own    <= 1'b1;
              own_ref     <= LOCK_REF;
              own_hi      <= LOCK_HI;
              own_lo      <= LOCK_LO;
              scan_tap    <= LOCK_LO;
              state       <= T_LOW;
            end else if (lock_fail) begin
              flags[STEP_LOCK - 1] <= 1'b1;
              state                <= T_END;
            end
          end

          // 3: V_LO alone down to the highest 0 after five 0s, V_HI held. A 0 that follows a 1
          // and lies above the held V_HI is decided wrong, which shifts every later wrong bit of
          // its run by one and can leave the long-run 0 unclassed for good. So V_HI starts at
          // lock and is raised one tap, and the tap measured again, while any bit after a 1 is
          // wrong, up to the largest weight above the lock VREF. A held threshold still failing
          // there clips the search.
          T_LOW: begin
            own_lo <= scan_tap;
            state  <= T_LOW_WAIT;
          end

          T_LOW_WAIT: begin
            if (measure_done) begin
              if (err_after1 != '0 && own_hi != HELD_HI_LAST) begin
                own_hi <= own_hi + 7'd1;
                state  <= T_LOW;
              end else begin
                if (err_after1 != '0) flags[FLAG_CLIP_LOW] <= 1'b1;
                if (err_run0 != '0 || scan_tap == '0) begin
                  anchor_low <= scan_tap;
                  if (err_run0 == '0 || scan_tap == LOCK_LO || scan_tap == '0) begin
                    flags[FLAG_CLIP_LOW] <= 1'b1;
                  end
                  scan_tap <= LOCK_HI;
                  own_lo   <= LOCK_LO;
                  state    <= T_HIGH;
                end else begin
                  scan_tap <= scan_tap - 7'd1;
                  state    <= T_LOW;
                end
              end
            end
          end

          // then V_HI alone up to the lowest 1 after five 1s, V_LO held at lock and lowered
          // while any bit after a 0 is wrong
          T_HIGH: begin
            own_hi <= scan_tap;
            state  <= T_HIGH_WAIT;
          end

          T_HIGH_WAIT: begin
            if (measure_done) begin
              if (err_after0 != '0 && own_lo != HELD_LO_LAST) begin
                own_lo <= own_lo - 7'd1;
                state  <= T_HIGH;
              end else begin
                if (err_after0 != '0) flags[FLAG_CLIP_HIGH] <= 1'b1;
                if (err_run1 != '0 || scan_tap == TAP_LAST) begin
                  anchor_high <= scan_tap;
                  if (err_run1 == '0 || scan_tap == LOCK_HI || scan_tap == TAP_LAST) begin
                    flags[FLAG_CLIP_HIGH] <= 1'b1;
                  end
                  state <= T_ANCHOR;
                end else begin
                  scan_tap <= scan_tap + 7'd1;
                  state    <= T_HIGH;
                end
              end
            end
          end

          // Each search stops on its first failing tap, half a step past its level on either
          // side, so the rounded midpoint of the two failing taps is the midpoint of the levels.
          T_ANCHOR: begin
            if (anchor_tap < TAP_OFFSET) begin
              anchor               <= '0;
              flags[FLAG_CLIP_LOW] <= 1'b1;
            end else if (anchor_tap > TAP_OFFSET + 7'(VREF_LAST)) begin
              anchor                <= VREF_LAST;
              flags[FLAG_CLIP_HIGH] <= 1'b1;
            end else begin
              anchor <= 6'(anchor_tap - TAP_OFFSET);
            end
            step           <= STEP_W_PU;
            step_cycles    <= '0;
            weight_pd      <= 1'b0;
            weight_code    <= '0;
            radius         <= '0;
            side           <= 1'b0;
            probing        <= 1'b0;
            best           <= '0;
            best_start     <= '0;
            best_end       <= '0;
            run_start      <= '0;
            previous_score <= '0;
            w_pd           <= W_LOCK;
            state          <= T_WEIGHT;
          end

          // 4 and 5: widest error-free VREF range centred on the anchor, for each weight code.
          // The other threshold is held (V_LO at the anchor less the lock weight, then V_HI at
          // the anchor plus the trained W_PU), because a VREF far from the anchor would move it
          // too, and its wrong decisions would leave the worst bits of this class unclassed.
          // Once a code has a range, each later code is first tried at the two ends of a range
          // one code narrower, and only a code that passes there is scanned further. This takes
          // the error-free VREF codes of one weight as one interval, which they are for a DFE
          // threshold, and it cuts the scan to a few measurements for most codes.
          T_WEIGHT: begin
            if (radius != '0 && !weight_inside) begin
              score <= probing ? '0 : radius;
              state <= T_WEIGHT_NEXT;
            end else begin
              vref    <= weight_try[5:0];
              own_ref <= TAP_OFFSET + weight_try[6:0];
              if (weight_pd) begin
                w_pd   <= weight_code;
                own_hi <= TAP_OFFSET + 7'(anchor) + 7'(w_pu);
                own_lo <= TAP_OFFSET + weight_try[6:0] - 7'(weight_code);
              end else begin
                w_pu   <= weight_code;
                own_hi <= TAP_OFFSET + weight_try[6:0] + 7'(weight_code);
                own_lo <= TAP_OFFSET + 7'(anchor) - 7'(W_LOCK);
              end
              state <= T_WEIGHT_WAIT;
            end
          end

          T_WEIGHT_WAIT: begin
            if (measure_done) begin
              if ((weight_pd ? err_after0 : err_after1) != '0) begin
                score <= probing ? '0 : radius;
                state <= T_WEIGHT_NEXT;
              end else begin
                if (probing && (radius == '0 || side)) begin
                  probing <= 1'b0;
                  radius  <= radius + 7'd1;
                  side    <= 1'b0;
                end else if (radius == '0) begin
                  radius <= 7'd1;
                  side   <= 1'b0;
                end else if (!side) begin
                  side <= 1'b1;
                end else begin
                  radius <= radius + 7'd1;
                  side   <= 1'b0;
                end
                state <= T_WEIGHT;
              end
            end
          end

          T_WEIGHT_NEXT: begin
            if (better) begin
              best       <= score;
              best_start <= run_start_next;
              best_end   <= weight_code;
            end
            run_start      <= run_start_next;
            previous_score <= score;
            if (weight_code == 4'd15) begin
              state <= T_WEIGHT_DONE;
            end else begin
              weight_code <= weight_code + 4'd1;
              probing     <= (best_next != '0);
              radius      <= (best_next != '0) ? best_next - 7'd1 : '0;
              side        <= 1'b0;
              state       <= T_WEIGHT;
            end
          end

          // An empty range on every code is a result, so the lock weight is kept and flagged.
          T_WEIGHT_DONE: begin
            if (!weight_pd) begin
              w_pu     <= (best == '0) ? W_LOCK : 4'((5'(best_start) + 5'(best_end) + 5'd1) >> 1);
              range_pu <= (best == '0) ? '0 : 7'((8'(best) << 1) - 8'd1);
              if (best == '0) flags[FLAG_EMPTY_PU] <= 1'b1;
              step           <= STEP_W_PD;
              step_cycles    <= '0;
              weight_pd      <= 1'b1;
              weight_code    <= '0;
              radius         <= '0;
              side           <= 1'b0;
              probing        <= 1'b0;
              best           <= '0;
              best_start     <= '0;
              best_end       <= '0;
              run_start      <= '0;
              previous_score <= '0;
              state          <= T_WEIGHT;
            end else begin
              w_pd     <= (best == '0) ? W_LOCK : 4'((5'(best_start) + 5'(best_end) + 5'd1) >> 1);
              range_pd <= (best == '0) ? '0 : 7'((8'(best) << 1) - 8'd1);
              if (best == '0) flags[FLAG_EMPTY_PD] <= 1'b1;
              taps_own    <= 1'b0;
              step        <= STEP_SELFTEST;
              step_cycles <= '0;
              open_try    <= anchor;
              open_first  <= 1'b1;
              open_down   <= 1'b0;
              state       <= T_OPEN;
            end
          end

          // 6: self-test, VREF up from the anchor and then down, all errors counted
          T_OPEN: begin
            vref  <= open_try;
            state <= T_OPEN_WAIT;
          end

          T_OPEN_WAIT: begin
            if (measure_done) begin
              open_first <= 1'b0;
              if (open_first && err_total != '0) begin
                open_low            <= anchor;
                open_high           <= anchor;
                flags[FLAG_EMPTY_ST] <= 1'b1;
                state               <= T_FINISH;
              end else if (!open_down) begin
                if (err_total == '0) begin
                  if (open_first) open_low <= anchor;
                  open_high <= open_try;
                end
                if (err_total == '0 && open_try != VREF_LAST) begin
                  open_try <= open_try + 6'd1;
                  state    <= T_OPEN;
                end else if (anchor == '0) begin
                  state <= T_FINISH;
                end else begin
                  open_down <= 1'b1;
                  open_try  <= anchor - 6'd1;
                  state     <= T_OPEN;
                end
              end else begin
                if (err_total == '0) open_low <= open_try;
                if (err_total == '0 && open_try != '0) begin
                  open_try <= open_try - 6'd1;
                  state    <= T_OPEN;
                end else begin
                  state <= T_FINISH;
                end
              end
            end
          end

          T_FINISH: begin
            vref  <= anchor;
            state <= T_LOAD;
          end

          T_LOAD: begin
            load  <= 1'b1;
            state <= T_END;
          end

          T_END: begin
            busy     <= 1'b0;
            done     <= 1'b1;
            cal_en   <= 1'b0;
            taps_own <= 1'b0;
            step     <= STEP_IDLE;
            state    <= T_IDLE;
          end

          default: state <= T_IDLE;
        endcase
      end
    end
  end

  always_comb begin
    for (int k = 0; k < 4; k++) trims[6 * k +: 6] = trim_now[k];
  end

endmodule
