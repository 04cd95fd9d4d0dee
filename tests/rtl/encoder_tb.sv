`timescale 1ns/1ps

module encoder_tb;

  localparam real PERIOD = 10.0;
  localparam int  SEED   = 20261222;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       s, c, m;
  logic [7:1] t;
  logic [5:0] code;

  encoder dut (.clk(clk), .rst_n(rst_n), .s(s), .c(c), .m(m), .t(t), .code(code));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Octant bits {s, c, m} in the order of the octant table
  function automatic logic [2:0] octant_bits(input logic [2:0] octant);
    case (octant)
      3'd0:    return 3'b110;
      3'd1:    return 3'b111;
      3'd2:    return 3'b101;
      3'd3:    return 3'b100;
      3'd4:    return 3'b000;
      3'd5:    return 3'b001;
      3'd6:    return 3'b011;
      default: return 3'b010;
    endcase
  endfunction

  function automatic logic [5:0] reference_code(input logic [2:0] octant, input int count);
    int fine;
    fine = octant[0] ? 7 - count : count;
    return 6'(8 * octant + fine);
  endfunction

  function automatic logic [2:0] octant_of(input logic [2:0] bits);
    for (int k = 0; k < 8; k++)
      if (octant_bits(3'(k)) == bits)
        return 3'(k);
    return 3'bx;
  endfunction

  function automatic logic [7:1] thermometer(input int count);
    logic [7:1] bits;
    for (int k = 1; k <= 7; k++)
      bits[k] = (k <= count);
    return bits;
  endfunction

  // Two synchroniser stages and the output register, all cleared by reset.
  // The cleared synchronisers read as octant 4 with no fine bit, so the
  // register shows code 32 for two clocks after the release.
  logic [5:0] expected_sync1, expected_sync2, expected;
  logic [5:0] stimulus_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected_sync1 <= 6'd32;
      expected_sync2 <= 6'd32;
      expected       <= 6'd0;
    end else begin
      expected_sync1 <= stimulus_code;
      expected_sync2 <= expected_sync1;
      expected       <= expected_sync2;
    end
  end

  // CHECKER
  int checks   = 0;
  int failures = 0;
  bit checking = 1'b0;

  always @(negedge clk) begin
    if (checking) begin
      checks++;
      if (code !== expected) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0t: code %0d, expected %0d (s c m %b%b%b, t %b)",
                   $time, code, expected, s, c, m, t);
      end
    end
  end

  // STIMULUS
  // Inputs change on the falling edge, half a period away from sampling.
  task automatic apply(input logic [2:0] octant, input logic [7:1] fine_bits, input int count);
    @(negedge clk);
    {s, c, m}     = octant_bits(octant);
    t             = fine_bits;
    stimulus_code = reference_code(octant, count);
  endtask

  // Hold each code of the turn for a few clocks. Neighbouring codes must
  // differ in exactly one comparator, or the turn itself is wrong.
  task automatic turn_step(input int code_value);
    logic [2:0] octant;
    int         count;
    logic [9:0] previous;
    logic [9:0] changed;
    int         changes;

    octant = 3'(code_value / 8);
    count  = octant[0] ? 7 - code_value % 8 : code_value % 8;
    previous = {s, c, m, t};
    repeat (4) apply(octant, thermometer(count), count);

    // Icarus 13 miscounts $countones on this expression, so bits are summed here
    changed = {s, c, m, t} ^ previous;
    changes = 0;
    for (int k = 0; k < 10; k++)
      changes += changed[k];
    if (changes > 1) begin
      failures++;
      $display("turn step to code %0d changes more than one comparator", code_value);
    end
  endtask

  int seed = SEED;

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  initial begin
    int count;
    int octant;
    int position;
    logic [7:1] bits;
    logic [2:0] raw;

    $timeformat(-9, 1, " ns", 0);
    rst_n         = 1'b0;
    {s, c, m}     = octant_bits(3'd0);
    t             = '0;
    stimulus_code = reference_code(3'd0, 0);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n    = 1'b1;
    checking = 1'b1;

    // SLOW TURNS
    // Two turns forwards, then one backwards through the wrap from 0 to 63
    for (int step = 0; step < 128; step++)
      turn_step(step % 64);

    for (int step = 0; step <= 64; step++)
      turn_step((127 - step) % 64);

    // SINGLE BUBBLES
    // Only a bit whose two neighbours on each side agree is flipped. Closer to
    // the thermometer edge one flipped bit reads as another valid code, which
    // no three-input majority can tell apart.
    for (int trial = 0; trial < 4000; trial++) begin
      octant = random_below(8);
      count  = random_below(8);
      bits   = thermometer(count);
      do
        position = 1 + random_below(7);
      while (position > count - 2 && position < count + 3);
      bits[position] = ~bits[position];
      apply(3'(octant), bits, count);
    end

    // RANDOM OCTANT BITS
    for (int trial = 0; trial < 4000; trial++) begin
      raw   = 3'(random_below(8));
      count = random_below(8);
      apply(octant_of(raw), thermometer(count), count);
    end

    // FLUSH
    repeat (3) apply(octant_of({s, c, m}), t, t[1] + t[2] + t[3] + t[4] + t[5] + t[6] + t[7]);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $display("encoder_tb: time-out");
    $fatal(1);
  end

endmodule
