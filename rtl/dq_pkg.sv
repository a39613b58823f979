// Constants shared by the logic of the DQ slice
package dq_pkg;

  // ladder and codes
  localparam logic [6:0] TAP_OFFSET = 7'd15;
  localparam logic [6:0] TAP_LAST   = 7'd93;
  localparam logic [5:0] VREF_RESET = 6'd38;
  localparam logic [5:0] VREF_LAST  = 6'd63;
  localparam logic [3:0] W_LOCK     = 4'd8;
  localparam logic [5:0] TRIM_MID   = 6'd32;

  // Decision to word16 takes about four clk cycles, so sixteen leave room for the deserialiser,
  // the 2:1 stage and the checker's own register.
  localparam int unsigned PIPE_CYCLES = 16;

  // Each step's budget is 2^n cycles, n from its 5-bit field, at most 2^24 (about 168 ms).
  localparam logic [4:0] BUDGET_LOG_RESET = 5'd20;
  localparam logic [4:0] BUDGET_LOG_LAST  = 5'd24;

  // training steps as reported in STATUS
  typedef enum logic [2:0] {
    STEP_IDLE     = 3'd0,
    STEP_OFFSET   = 3'd1,
    STEP_LOCK     = 3'd2,
    STEP_ANCHOR   = 3'd3,
    STEP_W_PU     = 3'd4,
    STEP_W_PD     = 3'd5,
    STEP_SELFTEST = 3'd6
  } step_t;

  // register addresses
  localparam logic [5:0] ADDR_CONTROL     = 6'h00;
  localparam logic [5:0] ADDR_COMMAND     = 6'h01;
  localparam logic [5:0] ADDR_STATUS      = 6'h02;
  localparam logic [5:0] ADDR_FLAGS       = 6'h03;
  localparam logic [5:0] ADDR_OFFSET_FLAG = 6'h04;
  localparam logic [5:0] ADDR_VREF        = 6'h08;
  localparam logic [5:0] ADDR_W_PU        = 6'h09;
  localparam logic [5:0] ADDR_W_PD        = 6'h0A;
  localparam logic [5:0] ADDR_TAP_REF     = 6'h0B;
  localparam logic [5:0] ADDR_TAP_HI      = 6'h0C;
  localparam logic [5:0] ADDR_TAP_LO      = 6'h0D;
  localparam logic [5:0] ADDR_TRIM0       = 6'h10;
  localparam logic [5:0] ADDR_TRIM1       = 6'h11;
  localparam logic [5:0] ADDR_TRIM2       = 6'h12;
  localparam logic [5:0] ADDR_TRIM3       = 6'h13;
  localparam logic [5:0] ADDR_SETTLE      = 6'h14;
  localparam logic [5:0] ADDR_WINDOW      = 6'h15;
  localparam logic [5:0] ADDR_BUDGET_1_3  = 6'h16;
  localparam logic [5:0] ADDR_SEED_LIMIT  = 6'h17;
  localparam logic [5:0] ADDR_ERR_TOTAL   = 6'h18;
  localparam logic [5:0] ADDR_ERR_AFTER1  = 6'h19;
  localparam logic [5:0] ADDR_ERR_AFTER0  = 6'h1A;
  localparam logic [5:0] ADDR_ERR_RUN0    = 6'h1B;
  localparam logic [5:0] ADDR_ERR_RUN1    = 6'h1C;
  localparam logic [5:0] ADDR_WORDS       = 6'h1D;
  localparam logic [5:0] ADDR_BUDGET_4_6  = 6'h1E;
  localparam logic [5:0] ADDR_ANCHOR_LOW  = 6'h20;
  localparam logic [5:0] ADDR_ANCHOR_HIGH = 6'h21;
  localparam logic [5:0] ADDR_OPEN_LOW    = 6'h22;
  localparam logic [5:0] ADDR_OPEN_HIGH   = 6'h23;
  localparam logic [5:0] ADDR_RANGE_PU    = 6'h24;
  localparam logic [5:0] ADDR_RANGE_PD    = 6'h25;
  localparam logic [5:0] ADDR_CYCLES_LOW  = 6'h26;
  localparam logic [5:0] ADDR_CYCLES_HIGH = 6'h27;

endpackage
