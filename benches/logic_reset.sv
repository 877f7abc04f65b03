`timescale 1ns/1ps
// Reset test of ctrl: every output bit must be 0 or 1 during and after reset.
module logic_reset;

  logic       clk = 1'b0;
  logic       div = 1'b0;
  logic       rst_n = 1'bx;
  logic       wide = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_address = 3'd0;
  logic [7:0] reg_write_data = 8'd0;

  logic [7:0] reg_read_data;
  logic       bias_enable, preset, pfd_enable, lock, error;
  logic [2:0] band;
  logic [3:0] gain;
  logic [1:0] window;
  logic [3:0] modulus;

  ctrl dut (.*);

  always #5    clk = ~clk;
  always #5.17 div = ~div;

  int unknown;
  int checked;

  // An output counts once however many bits and samples are unknown.
  task automatic sample(input string name, input logic [7:0] value, input int width,
                        inout logic [15:0] seen, input int index);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        if (!seen[index]) $display("unknown output %s = %b", name, value);
        seen[index] = 1'b1;
      end
  endtask

  logic [15:0] seen = '0;

  task automatic sample_all;
    sample("bias_enable", {7'd0, bias_enable}, 1, seen, 0);
    sample("preset", {7'd0, preset}, 1, seen, 1);
    sample("pfd_enable", {7'd0, pfd_enable}, 1, seen, 2);
    sample("band", {5'd0, band}, 3, seen, 3);
    sample("gain", {4'd0, gain}, 4, seen, 4);
    sample("window", {6'd0, window}, 2, seen, 5);
    sample("modulus", {4'd0, modulus}, 4, seen, 6);
    sample("lock", {7'd0, lock}, 1, seen, 7);
    sample("error", {7'd0, error}, 1, seen, 8);
    for (int a = 0; a < 8; a++) begin
      reg_address = 3'(a);
      #0.1;
      sample("reg_read_data", reg_read_data, 8, seen, 9);
    end
    reg_address = 3'd0;
    checked++;
  endtask

  // RESET VALUES
  // N = 24, band 4, gain 8 and WIN code 1, with the loop idle.
  int mismatches;

  function automatic logic [7:0] register_reset(input int address);
    case (address)
      0:       return 8'h02;
      1:       return 8'd24;
      2:       return 8'h04;
      3:       return 8'h08;
      5:       return 8'h84;
      6:       return 8'h80;
      default: return 8'h00;
    endcase
  endfunction

  task automatic compare_all;
    for (int a = 0; a < 8; a++) begin
      reg_address = 3'(a);
      #0.1;
      if (reg_read_data !== register_reset(a)) begin
        $display("register %0d reads %b, reset value %b", a, reg_read_data, register_reset(a));
        mismatches++;
      end
    end
    reg_address = 3'd0;
    if ({bias_enable, preset, pfd_enable, band, gain, window, modulus, lock, error} !==
        {1'b0, 1'b1, 1'b0, 3'd4, 4'd8, 2'd1, 4'd8, 1'b0, 1'b0}) begin
      $display("outputs %b %b %b %0d %0d %0d %0d %b %b, not their reset values", bias_enable, preset,
               pfd_enable, band, gain, window, modulus, lock, error);
      mismatches++;
    end
  endtask

  initial begin
    checked = 0;
    mismatches = 0;
    #0.5 rst_n = 1'b0;
    #0.5 sample_all();
    #30  sample_all();
    compare_all();
    rst_n = 1'b1;
    #2   sample_all();
    #60  sample_all();
    compare_all();
    unknown = 0;
    for (int i = 0; i < 16; i++) unknown += seen[i];
    $display("reset test: %0d samples", checked);
    $display("reset_unknown = %0d", unknown);
    $display("reset_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
