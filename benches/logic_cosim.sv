`timescale 1ns/1ps
// ctrl with its register-write script for the logic bench, run by d_cosim in ngspice.
module logic_cosim #(
  parameter int SCRIPT     = 0,   // 0 plain, 1 window and register sequence, 2 N rewritten, 3 band forced, 4 gain forced
  parameter int N_START    = 26,
  parameter int N_SECOND   = 24,
  parameter int BAND_FORCE = 4,
  parameter int GAIN_FORCE = 10
) (
  input  logic [2:0]  inputs,     // REF, DIV, WIDE
  output logic [17:0] outputs
);

  logic       clk, div, wide;
  logic       rst_n = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_address = 3'd0;
  logic [7:0] reg_write_data = 8'd0;
  logic [7:0] reg_read_data;
  logic       bias_enable, preset, pfd_enable, lock, error;
  logic [2:0] band;
  logic [3:0] gain;
  logic [1:0] window;
  logic [3:0] modulus;

  assign {clk, div, wide} = inputs;
  assign outputs = {bias_enable, preset, pfd_enable, band, gain, window, modulus, lock, error};

  ctrl dut (.*);

  // REGISTER ACCESS
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    $display("logic: write %0.1f %0d %0d", $realtime, address, data);
  endtask

  task automatic read_register(input logic [2:0] address);
    @(negedge clk);
    reg_address = address;
    #1;
    $display("logic: read %0.1f %0d %0d", $realtime, address, reg_read_data);
  endtask

  task automatic read_all;
    for (int address = 0; address < 7; address++) read_register(3'(address));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_lock;
    wait (lock === 1'b1);
    read_all();
  endtask

  // EVENTS
  always @(lock)        $display("logic: event %0.1f lock %0d", $realtime, lock);
  always @(error)       $display("logic: event %0.1f error %0d", $realtime, error);
  always @(preset)      $display("logic: event %0.1f preset %0d", $realtime, preset);
  always @(pfd_enable)  $display("logic: event %0.1f pfd_enable %0d", $realtime, pfd_enable);
  always @(band)        $display("logic: event %0.1f band %0d", $realtime, band);
  always @(gain)        $display("logic: event %0.1f gain %0d", $realtime, gain);
  always @(window)      $display("logic: event %0.1f window %0d", $realtime, window);
  always @(modulus)     $display("logic: event %0.1f modulus %0d", $realtime, modulus);
  always @(bias_enable) $display("logic: event %0.1f bias_enable %0d", $realtime, bias_enable);

  // SCRIPT
  initial begin
    #20 rst_n = 1'b1;
    cycles(4);
    write_register(3'd1, 8'(N_START));
    if (SCRIPT == 3) write_register(3'd2, 8'h80 | 8'(BAND_FORCE));
    if (SCRIPT == 4) write_register(3'd3, 8'h80 | 8'(GAIN_FORCE));
    write_register(3'd0, 8'b0000_0011);
    $display("logic: mark %0.1f enable", $realtime);

    case (SCRIPT)
      1: begin
        wait_lock();
        cycles(100);
        for (int code = 0; code < 4; code++) begin
          write_register(3'd0, 8'({code[1:0], 1'b1}));
          $display("logic: mark %0.1f window_%0d", $realtime, code);
          cycles(150);
          read_register(3'd4);
        end
        write_register(3'd1, 8'd31);
        $display("logic: mark %0.1f refused_n", $realtime);
        read_register(3'd1);
        read_register(3'd4);
        cycles(100);
        read_register(3'd4);
        write_register(3'd3, 8'h80 | 8'(GAIN_FORCE));
        $display("logic: mark %0.1f gain_forced", $realtime);
        cycles(200);
        read_all();
        $display("logic: mark %0.1f end", $realtime);
      end
      2: begin
        wait_lock();
        cycles(100);
        write_register(3'd1, 8'(N_SECOND));
        $display("logic: mark %0.1f n_rewritten", $realtime);
        wait (lock === 1'b0);
        wait_lock();
      end
      default: begin
        wait_lock();
        forever begin
          wait (lock === 1'b0);
          wait_lock();
        end
      end
    endcase
  end

endmodule
