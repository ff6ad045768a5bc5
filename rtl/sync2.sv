// Two-flop synchroniser for a level or a Gray-coded bus.
module sync2 #(
  parameter int              WIDTH   = 1,
  parameter logic [WIDTH-1:0] INIT   = '0,
  parameter bit              FALLING = 1'b0   // sample on the falling edge of clk
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  generate
    if (FALLING) begin : g_fall
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
          meta <= INIT;
          q    <= INIT;
        end else begin
          meta <= d;
          q    <= meta;
        end
    end else begin : g_rise
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          meta <= INIT;
          q    <= INIT;
        end else begin
          meta <= d;
          q    <= meta;
        end
    end
  endgenerate

endmodule
