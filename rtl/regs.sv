// Host registers on clk_host, with their fields carried to and from clk_ref.
module regs (
  input  logic       clk_host,
  input  logic       host_rst_n,
  input  logic       sel,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  input  logic       clk_ref,
  input  logic       ref_rst_n,
  output logic       auto_mode,
  output logic       bias_req,
  output logic       vco_req,
  output logic       creg_req,
  output logic       search_req,   // one clk_ref cycle
  output logic       pw_req,
  output logic       band_ovr,
  output logic [3:0] band_set,
  output logic [7:0] vddr_wait,
  output logic [7:0] settle_wait,

  input  logic [7:0] status,       // asynchronous to clk_host
  input  logic [3:0] result,       // clk_ref
  input  logic [9:0] count         // clk_ref
);

  localparam logic [3:0] CTRL        = 4'h0;
  localparam logic [3:0] BAND        = 4'h1;
  localparam logic [3:0] STATUS      = 4'h2;
  localparam logic [3:0] RESULT      = 4'h3;
  localparam logic [3:0] VDDR_WAIT   = 4'h4;
  localparam logic [3:0] SETTLE_WAIT = 4'h5;
  localparam logic [3:0] COUNT_L     = 4'h6;
  localparam logic [3:0] COUNT_H     = 4'h7;
  localparam logic [3:0] ID          = 4'h8;

  localparam logic [7:0] BLOCK_ID = 8'hC5;

  // HOST REGISTERS
  logic [5:0] ctrl;            // CTRL without bit 4 (search)
  logic [3:0] band_reg;
  logic [7:0] vddr_reg, settle_reg;
  logic       search_toggle;

  always_ff @(posedge clk_host or negedge host_rst_n)
    if (!host_rst_n) begin
      ctrl          <= 6'h01;
      band_reg      <= 4'h8;
      vddr_reg      <= 8'h06;
      settle_reg    <= 8'h08;
      search_toggle <= 1'b0;
    end else if (sel && we) begin
      case (addr)
        CTRL:
          if (!wdata[7]) begin
            ctrl <= {wdata[6:5], wdata[3:0]};
            if (wdata[4])
              search_toggle <= ~search_toggle;
          end
        BAND:
          if (wdata[7:4] == 4'h0)
            band_reg <= wdata[3:0];
        VDDR_WAIT:   vddr_reg   <= wdata;
        SETTLE_WAIT: settle_reg <= wdata;
        default: ;
      endcase
    end

  // TO CLK_REF
  logic [5:0] ctrl_ref;
  logic       toggle_ref, toggle_last;

  // CTRL to clk_ref: sync_word, so the sequencer never sees a mix of two writes
  sync_word #(.WIDTH(6), .INIT(6'h01)) ctrl_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(ctrl),
                                                .q(ctrl_ref));
  // search request to clk_ref: toggle through sync2, edge detected
  sync2 search_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(search_toggle), .q(toggle_ref));
  // BAND to clk_ref: sync_word
  sync_word #(.WIDTH(4), .INIT(4'h8)) band_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(band_reg),
                                               .q(band_set));
  // VDDR_WAIT to clk_ref: sync_word
  sync_word #(.WIDTH(8), .INIT(8'h06)) vddr_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(vddr_reg),
                                                .q(vddr_wait));
  // SETTLE_WAIT to clk_ref: sync_word
  sync_word #(.WIDTH(8), .INIT(8'h08)) settle_sync (.clk(clk_ref), .rst_n(ref_rst_n),
                                                  .d(settle_reg), .q(settle_wait));

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      toggle_last <= 1'b0;
    else
      toggle_last <= toggle_ref;

  assign search_req = toggle_ref != toggle_last;
  assign auto_mode  = ctrl_ref[0];
  assign bias_req   = ctrl_ref[1];
  assign vco_req    = ctrl_ref[2];
  assign creg_req   = ctrl_ref[3];
  assign pw_req     = ctrl_ref[4];
  assign band_ovr   = ctrl_ref[5];

  // FROM THE CONTROLLER
  logic [7:0] status_host;
  logic [3:0] result_host;
  logic [9:0] count_host;

  // status bits (clk_ref, and ref_lost from div) to clk_host: sync2 each
  sync2 #(.WIDTH(8)) status_sync (.clk(clk_host), .rst_n(host_rst_n), .d(status),
                                  .q(status_host));
  // band in use to clk_host: sync_word
  sync_word #(.WIDTH(4)) result_sync (.clk(clk_host), .rst_n(host_rst_n), .d(result),
                                      .q(result_host));
  // last window count to clk_host: sync_word
  sync_word #(.WIDTH(10)) count_host_sync (.clk(clk_host), .rst_n(host_rst_n), .d(count),
                                           .q(count_host));

  // COUNT SNAPSHOT
  // The copy stands still while COUNT_L is addressed, and a COUNT_L read that spans a clk_host
  // edge keeps its high bits for COUNT_H, so the two bytes come from one count.
  logic [9:0] count_copy;
  logic [1:0] count_high_held;
  logic       count_low_read;

  assign count_low_read = sel && !we && addr == COUNT_L;

  always_ff @(posedge clk_host or negedge host_rst_n)
    if (!host_rst_n) begin
      count_copy      <= '0;
      count_high_held <= '0;
    end else if (count_low_read) begin
      count_high_held <= count_copy[9:8];
    end else begin
      count_copy <= count_host;
    end

  // READ
  logic [7:0] ctrl_read, count_low, count_high;

  assign ctrl_read  = {1'b0, ctrl[5:4], 1'b0, ctrl[3:0]};
  assign count_low  = count_copy[7:0];
  assign count_high = {6'h00, count_high_held};

  always_comb begin
    rdata = 8'h00;
    if (sel && !we)
      case (addr)
        CTRL:        rdata = ctrl_read;
        BAND:        rdata = {4'h0, band_reg};
        STATUS:      rdata = status_host;
        RESULT:      rdata = {4'h0, result_host};
        VDDR_WAIT:   rdata = vddr_reg;
        SETTLE_WAIT: rdata = settle_reg;
        COUNT_L:     rdata = count_low;
        COUNT_H:     rdata = count_high;
        ID:          rdata = BLOCK_ID;
        default:     rdata = 8'h00;
      endcase
  end

endmodule
