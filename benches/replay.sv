// Replays recorded comparator events through the encoder and dumps the code.
`timescale 1ns/1ps

module replay;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       s, c, m;
  logic [7:1] t;
  logic [5:0] code;

  wire code0 = code[0];
  wire code1 = code[1];
  wire code2 = code[2];
  wire code3 = code[3];
  wire code4 = code[4];
  wire code5 = code[5];

  encoder dut (.clk(clk), .rst_n(rst_n), .s(s), .c(c), .m(m), .t(t), .code(code));

  // CLOCK AND RESET
  real period_ns = 10.0;

  always #(period_ns / 2) clk = ~clk;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  end

  // EVENTS
  // One line an event: its time in ns, then s, c, m and t7 down to t1 as ten bits.
  string      events_path, vcd_path;
  real        stop_ns, at_ns;
  integer     file, fields, count;
  logic [9:0] bits;

  initial begin
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("vcd=%s", vcd_path)
        || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "usage: vvp replay.vvp +events=FILE +vcd=FILE +stop_ns=TIME [+period_ns=TIME]");
    void'($value$plusargs("period_ns=%f", period_ns));
    file = $fopen(events_path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", events_path);
    $dumpfile(vcd_path);
    $dumpvars(0, code0, code1, code2, code3, code4, code5);

    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %b\n", at_ns, bits);
      if (fields != 2)
        $fatal(1, "%s: unreadable line after %0d events", events_path, count);
      if (at_ns < $realtime - 0.0005)  // half the 1 ps precision, against the rounding of %f
        $fatal(1, "%s: time goes back at %f ns", events_path, at_ns);
      #(at_ns - $realtime);
      {s, c, m, t} = bits;
      count = count + 1;
    end
    $fclose(file);

    if (stop_ns > $realtime)
      #(stop_ns - $realtime);
    $display("replayed %0d events", count);
    $finish;
  end

endmodule
