`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       det_early = 1'b0;
  logic [3:0] reg_address = '0;
  logic [7:0] reg_write_data = '0;
  logic       reg_write = 1'b0;

  logic [7:0] reg_read_data;
  logic [2:0] band;
  logic [4:0] trim;
  logic       cp_preset;
  logic       cp_hold;
  logic       line_en;
  logic       gate_en;
  logic       ready;
  logic       locked;
  logic       lor;
  logic       band_fail;
  logic       trim_fail;
  logic [2:0] state;

  logic [12:0] unknown = '0;

  ostinato_logic dut (.*);

  // reference at 50 MHz, feedback a little slower so the edges drift past each other
  always #10 ref_clk = ~ref_clk;
  always #10.7 fb_clk = ~fb_clk;

  task automatic check(input int index, input string name, input logic [7:0] value);
    if ($isunknown(value)) begin
      $display("unknown output %s = %b at %0t", name, value, $time);
      unknown[index] = 1'b1;
    end
  endtask

  task automatic check_outputs();
    check(0, "reg_read_data", reg_read_data);
    check(1, "band", {5'd0, band});
    check(2, "trim", {3'd0, trim});
    check(3, "cp_preset", {7'd0, cp_preset});
    check(4, "cp_hold", {7'd0, cp_hold});
    check(5, "line_en", {7'd0, line_en});
    check(6, "gate_en", {7'd0, gate_en});
    check(7, "ready", {7'd0, ready});
    check(8, "locked", {7'd0, locked});
    check(9, "lor", {7'd0, lor});
    check(10, "band_fail", {7'd0, band_fail});
    check(11, "trim_fail", {7'd0, trim_fail});
    check(12, "state", {5'd0, state});
  endtask

  // checked in reset with both clocks running, and again after its release
  initial begin
    #400;
    check_outputs();
    rst_n = 1'b1;
    #400;
    check_outputs();
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
