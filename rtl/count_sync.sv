// Running count of 500 MHz edges, carried from div's domain into clk_ref's.
module count_sync (
  input  logic       div,
  input  logic       div_rst_n,   // synchronised to div
  input  logic [1:0] q,           // div4's q1 q0
  input  logic       clk_ref,
  input  logic       rst_n,       // synchronised to clk_ref
  output logic [9:0] edges,       // 4 x div edges + q phase, one reading a clk_ref cycle
  output logic [7:0] div_edges    // div edges alone, read on clk_ref's falling edge
);

  // q1 q0 step 00 01 11 10 and div rises with 01 -> 11, so 11 is phase 0
  function automatic logic [1:0] phase(input logic [1:0] state);
    return {~state[1], state[1] ^ state[0]};
  endfunction

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // DIV EDGE COUNT
  logic [7:0] div_count, div_count_next, div_gray;

  assign div_count_next = div_count + 8'd1;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count_next;
      div_gray  <= div_count_next ^ (div_count_next >> 1);
    end

  // READINGS ON BOTH EDGES
  logic [9:0] rise_raw, fall_raw;

  // Gray count and q1 q0 (one bit a step) to clk_ref: sync2 on the rising edge
  sync2 #(.WIDTH(10)) rise_sync (.clk(clk_ref), .rst_n(rst_n), .d({div_gray, q}), .q(rise_raw));
  // Gray count and q1 q0 (one bit a step) to clk_ref: sync2 on the falling edge
  sync2 #(.WIDTH(10), .FALLING(1'b1)) fall_sync (.clk(clk_ref), .rst_n(rst_n), .d({div_gray, q}),
                                               .q(fall_raw));

  // The count steps a flop delay after q enters 11, so a reading with q = 11 can miss the step.
  // The rising-edge reading 4 ns (two q states) earlier is clean then, and gains 2 for the half
  // cycle. Each reading passes three flops, so at a rising edge the rising-edge reading is the
  // older one by exactly half a cycle.
  logic [9:0] rise_edges, fall_edges;
  logic       fall_ambiguous;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      rise_edges <= '0;
    else
      rise_edges <= {gray_to_binary(rise_raw[9:2]), phase(rise_raw[1:0])} + 10'd2;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      fall_edges     <= '0;
      fall_ambiguous <= 1'b0;
    end else begin
      fall_edges     <= {gray_to_binary(fall_raw[9:2]), phase(fall_raw[1:0])};
      fall_ambiguous <= fall_raw[1:0] == 2'b11;
    end

  // BOUNDARY READING
  // Half-cycle path from the falling-edge flops. In lock q steps within tens of ps of both
  // clk_ref edges, so lock detection takes div_edges, whose count is 4 ns clear of div's edge.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      edges     <= '0;
      div_edges <= '0;
    end else begin
      edges     <= fall_ambiguous ? rise_edges : fall_edges;
      div_edges <= fall_edges[9:2];
    end

endmodule
