// Corrector enable and its settled flag.
module pw_ctl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold_n,        // reference watchdog, clears settled at once
  input  logic       request,
  input  logic       locked,
  input  logic [7:0] settle_wait,   // units of 8 clk_ref cycles
  output logic       pw_en,
  output logic       settled
);

  logic [10:0] timer;
  logic        waited;

  assign waited = timer >= {settle_wait, 3'b000};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pw_en <= 1'b0;
    else
      pw_en <= request && locked;

  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) begin
      timer   <= '0;
      settled <= 1'b0;
    end else if (!pw_en || !locked) begin
      timer   <= '0;
      settled <= 1'b0;
    end else begin
      if (!waited)
        timer <= timer + 11'd1;
      settled <= waited;
    end

endmodule
