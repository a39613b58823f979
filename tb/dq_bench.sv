// cocotb top: dq_logic with its two aligned clocks
`timescale 1ns / 1ps

module dq_bench (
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

  logic clk_word = 1'b0;
  logic clk = 1'b0;

  // Both clocks come from one process, so their rising edges fall in one time step before any
  // flop runs, as the deserialiser's divider gives them.
  initial begin
    forever begin
      #2.5 clk_word = 1'b1;
      clk = ~clk;
      #2.5 clk_word = 1'b0;
    end
  end

  dq_logic u_logic (.*);

endmodule
