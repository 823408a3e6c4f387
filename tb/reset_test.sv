`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic       det_early = 1'b0;
  logic [3:0] reg_address = '0;
  logic [7:0] reg_write_data = '0;
  logic       reg_write = 1'b0;
  logic       ref_running = 1'b1;
  logic       fb_running = 1'b1;
  real        fb_half = 10.0;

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
  int          checks = 0;
  logic [7:0]  states_seen = '0;

  ostinato_logic dut (.*);

  // reference at 50 MHz, fb_clk 3 ns behind it as in lock
  initial forever #10 if (ref_running) ref_clk = ~ref_clk;
  initial begin
    #3;
    forever #(fb_half) if (fb_running) fb_clk = ~fb_clk;
  end
  initial forever #7.3 det_early = ~det_early;

  task automatic check(input int index, input string name, input logic [7:0] value);
    if ($isunknown(value)) begin
      if (!unknown[index]) $display("unknown output %s = %b at %0t", name, value, $time);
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
    checks++;
    if (!$isunknown(state)) states_seen[state] = 1'b1;
  endtask

  // Every time step in which a clock, an input or an output moves is checked
  // 1 ps later, once its events have settled. No two steps lie closer than
  // 100 ps, so no step goes unchecked.
  always @(ref_clk, fb_clk, rst_n, det_early, reg_write, reg_address, reg_write_data, reg_read_data, band, trim,
           cp_preset, cp_hold, line_en, gate_en, ready, locked, lor, band_fail, trim_fail, state) begin
    #0.001;
    check_outputs();
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // reset from the first instant, then lock, a stopped fb_clk, a lost
  // reference, a register read, a slower fb_clk and a reset in the middle of a
  // cycle
  initial begin
    #0 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    #20000;
    fb_running = 1'b0;
    #2000 fb_running = 1'b1;
    #4000 ref_running = 1'b0;
    #2000 ref_running = 1'b1;
    #6000;
    reg_address = 4'h3;
    write_register(4'h0, 8'h01);
    #3000;
    fb_half = 10.7;
    #4000;
    #3.3 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    #12000;
    $display("checks = %0d", checks);
    $display("states_seen = %b", states_seen);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
