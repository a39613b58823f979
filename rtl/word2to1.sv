// Two deserialiser words at 200 MHz into one 16-bit word at 100 MHz
module word2to1 (
  input  logic        clk_word,
  input  logic        clk,
  input  logic        rst_word_n,
  input  logic        rst_n,
  input  logic [7:0]  word8,
  output logic [15:0] word16
);

  // The 100 MHz edge coincides with every other clk_word edge, so at that edge `newer` holds
  // the word captured half a clk period earlier and `older` the one before it. Both paths are
  // a full clk_word period long.
  logic [7:0] newer;
  logic [7:0] older;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= word8;
      older <= newer;
    end
  end

  // earliest bit in bit 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word16 <= '0;
    else        word16 <= {newer, older};
  end

endmodule
