// Multi-bit crossing for a slowly changing word.
module sync_word #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] INIT  = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] sampled, previous;

  // Every bit goes through sync2 and the word is taken only when two samples agree. The source
  // changes all its bits on one clock edge and holds them for at least two samples, so at most
  // one sample can mix old and new bits.
  sync2 #(.WIDTH(WIDTH), .INIT(INIT)) bits (.clk(clk), .rst_n(rst_n), .d(d), .q(sampled));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= INIT;
      q        <= INIT;
    end else begin
      previous <= sampled;
      if (sampled == previous)
        q <= sampled;
    end

endmodule
