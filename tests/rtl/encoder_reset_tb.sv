`timescale 1ns/1ps

module encoder_reset_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       s, c, m;
  logic [7:1] t;
  logic [5:0] code;

  int seed = 7301;

  encoder dut (.clk(clk), .rst_n(rst_n), .s(s), .c(c), .m(m), .t(t), .code(code));

  always #(PERIOD / 2) clk = ~clk;

  // CHECKER
  int checks          = 0;
  int unknown_outputs = 0;

  task automatic check_outputs(input string phase);
    checks++;
    for (int k = 0; k < 6; k++)
      if (code[k] !== 1'b0 && code[k] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown code[%0d] = %b at %0t (%s)", k, code[k], $time, phase);
      end
  endtask

  task automatic randomise_inputs();
    {s, c, m, t} = 10'($random(seed));
  endtask

  task automatic release_with_random_inputs;
    randomise_inputs();
    rst_n = 1'b1;
    repeat (12) begin
      @(negedge clk);
      check_outputs("after release");
      randomise_inputs();
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Every input unknown at power-up, the reset included
    rst_n = 1'bx;
    {s, c, m, t} = 'x;
    #1;

    // UNKNOWN INPUTS
    rst_n = 1'b0;
    repeat (3) begin
      @(negedge clk);
      check_outputs("reset, inputs unknown");
    end

    // Release on a falling edge with random inputs, so the first sampled
    // value is known and any unknown code comes from the registers.
    release_with_random_inputs();

    // RESET DURING OPERATION
    // Assert between edges with the inputs going unknown, then release with
    // random inputs again.
    #(PERIOD / 4);
    rst_n = 1'b0;
    {s, c, m, t} = 'x;
    #(PERIOD / 8);
    check_outputs("asynchronous reset");
    repeat (2) begin
      @(negedge clk);
      check_outputs("reset, inputs unknown");
    end
    release_with_random_inputs();

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
