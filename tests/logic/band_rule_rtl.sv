`timescale 1ns/1fs
// ctrl's band search around a DIV whose rate follows the driven band, for the band rule test.
module band_rule_rtl;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       div = 1'b0;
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

  real counts [8];  // DIV cycles in 128 REF cycles, per band
  real counted;
  int  n_value;

  ctrl dut (.*);

  always #5 clk = ~clk;

  // DIV
  // DIV starts once the reset has set the band, and off the REF grid.
  initial begin
    #11.234;
    forever #(640.0 / counts[band]) div = ~div;
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  initial begin
    for (int index = 0; index < 8; index++) begin
      if (!$value$plusargs($sformatf("c%0d=%%f", index), counted)) begin
        $display("band_rule_rtl: no count for band %0d", index);
        $finish;
      end
      counts[index] = counted;
    end
    if (!$value$plusargs("n=%d", n_value)) begin
      $display("band_rule_rtl: no modulus");
      $finish;
    end

    #20 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write_register(3'd1, 8'(n_value));
    write_register(3'd0, 8'b0000_0001);
    wait (pfd_enable === 1'b1 || error === 1'b1);
    @(negedge clk);
    reg_address = 3'd6;
    #1;
    $display("band = %0d", band);
    $display("residual_register = %0d", reg_read_data);
    $display("error = %0d", error);
    $finish;
  end

  initial begin
    #20000;
    $display("band_rule_rtl: search did not end within 20 us");
    $finish;
  end

endmodule
