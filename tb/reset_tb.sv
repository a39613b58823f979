// Reset test: every output of dq_logic must be known from reset on
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_word = 1'b0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  word8 = 8'h00;
  logic [5:0]  addr = 6'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic        re = 1'b0;
  logic [15:0] rdata;
  logic [6:0]  a_ref;
  logic [6:0]  a_hi;
  logic [6:0]  a_lo;
  logic [5:0]  trim0;
  logic [5:0]  trim1;
  logic [5:0]  trim2;
  logic [5:0]  trim3;
  logic        cal_en;

  dq_logic dut (.*);

  // both clocks from one process, so their rising edges share one time step
  initial begin
    forever begin
      #2.5 clk_word = 1'b1;
      clk = ~clk;
      #2.5 clk_word = 1'b0;
    end
  end

  int unsigned checks = 0;
  int unsigned unknown = 0;
  int unsigned seed = 7;

  task automatic check_outputs(input string when);
    checks++;
    // one $isunknown per port, because Icarus 13 misreports a wide concatenation
    if ($isunknown(rdata) || $isunknown(a_ref) || $isunknown(a_hi) || $isunknown(a_lo)
        || $isunknown(trim0) || $isunknown(trim1) || $isunknown(trim2) || $isunknown(trim3)
        || $isunknown(cal_en)) begin
      unknown++;
      if (unknown <= 10)
        $display("unknown output %s at %0t: rdata=%b a_ref=%b a_hi=%b a_lo=%b trims=%b %b %b %b cal_en=%b",
                 when, $time, rdata, a_ref, a_hi, a_lo, trim0, trim1, trim2, trim3, cal_en);
    end
  endtask

  // known data on every word clock
  always @(posedge clk_word) word8 <= 8'($urandom(seed));

  initial begin
    // power-on reset, outputs checked while it is held
    #0.5 rst_n = 1'b0;
    #0.8;
    check_outputs("at power-on reset");
    repeat (3) begin
      @(negedge clk);
      check_outputs("at power-on reset");
    end
    rst_n = 1'b1;
    // reset again after running
    repeat (4) @(negedge clk);
    rst_n = 1'b0;
    #1.3;
    check_outputs("in reset");
    repeat (4) begin
      @(negedge clk);
      check_outputs("in reset");
    end
    rst_n = 1'b1;

    // idle after reset
    repeat (64) begin
      @(negedge clk);
      check_outputs("idle");
    end

    // every address read back
    for (int a = 0; a < 64; a++) begin
      addr = 6'(a);
      re = 1'b1;
      @(negedge clk);
      re = 1'b0;
      @(negedge clk);
      check_outputs($sformatf("after reading 0x%02h", a));
    end

    // start training on random data and watch for a while
    addr = 6'h01;
    wdata = 16'h0001;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    repeat (2000) begin
      @(negedge clk);
      check_outputs("training");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    if (unknown != 0) $display("RESET TEST FAILED");
    else              $display("RESET TEST PASSED");
    $finish;
  end

endmodule
