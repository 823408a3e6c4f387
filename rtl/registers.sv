module registers (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_address,
  input  logic [7:0] reg_write_data,
  input  logic       reg_write,
  output logic [7:0] reg_read_data,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic       locked,
  input  logic       reference_lost,
  input  logic       ready,
  input  logic       band_fail,
  input  logic       trim_fail,
  input  logic [2:0] state,
  output logic       restart,
  output logic       clk_en,
  output logic       force_band,
  output logic       force_trim,
  output logic [2:0] forced_band,
  output logic [4:0] forced_trim,
  output logic       lor
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] FORCED  = 4'h1;
  localparam logic [3:0] CODES   = 4'h2;
  localparam logic [3:0] STATUS  = 4'h3;

  logic lost_previous;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      restart       <= 1'b0;
      clk_en        <= 1'b1;
      force_band    <= 1'b0;
      force_trim    <= 1'b0;
      forced_band   <= 3'd4;
      forced_trim   <= 5'd16;
      lor           <= 1'b0;
      lost_previous <= 1'b1;
      reg_read_data <= '0;
    end else begin
      restart       <= reg_write && reg_address == CONTROL && reg_write_data[0];
      lost_previous <= reference_lost;

      // control
      if (reg_write && reg_address == CONTROL) begin
        clk_en     <= reg_write_data[1];
        force_band <= reg_write_data[2];
        force_trim <= reg_write_data[3];
      end

      // forced codes
      if (reg_write && reg_address == FORCED) begin
        forced_band <= reg_write_data[7:5];
        forced_trim <= reg_write_data[4:0];
      end

      // loss of reference, sticky, write one to clear
      if (reference_lost && !lost_previous) lor <= 1'b1;
      else if (reg_write && reg_address == STATUS && reg_write_data[1]) lor <= 1'b0;

      case (reg_address)
        CONTROL: reg_read_data <= {4'd0, force_trim, force_band, clk_en, 1'b0};
        FORCED:  reg_read_data <= {forced_band, forced_trim};
        CODES:   reg_read_data <= {band, trim};
        STATUS:  reg_read_data <= {state, trim_fail, band_fail, ready, lor, locked};
        default: reg_read_data <= '0;
      endcase
    end
  end

endmodule
