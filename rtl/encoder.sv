// Encoder of the Roctan converter: comparator outputs to the 6-bit angle code.
`timescale 1ns/1ns

module encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       s,
  input  logic       c,
  input  logic       m,
  input  logic [7:1] t,
  output logic [5:0] code
);

  // SYNCHRONISERS
  logic [9:0] meta;
  logic [9:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      held <= '0;
    end else begin
      meta <= {s, c, m, t};
      held <= meta;
    end
  end

  // BUBBLE CORRECTION
  // Every bit takes the majority of itself and its two neighbours, with a
  // tripped comparator assumed below t1 and an idle one above t7.
  logic [8:0] padded;
  logic [7:1] fixed;
  logic [2:0] count;

  assign padded = {1'b0, held[6:0], 1'b1};

  always_comb begin
    for (int k = 1; k <= 7; k++)
      fixed[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
  end

  always_comb begin
    count = '0;
    for (int k = 1; k <= 7; k++)
      count = count + 3'(fixed[k]);
  end

  // OCTANT DECODE
  logic       s_held, c_held, m_held;
  logic [2:0] octant;
  logic [5:0] code_next;

  assign {s_held, c_held, m_held} = held[9:7];

  always_comb begin
    case ({s_held, c_held, m_held})
      3'b110:  octant = 3'd0;
      3'b111:  octant = 3'd1;
      3'b101:  octant = 3'd2;
      3'b100:  octant = 3'd3;
      3'b000:  octant = 3'd4;
      3'b001:  octant = 3'd5;
      3'b011:  octant = 3'd6;
      default: octant = 3'd7;  // 3'b010
    endcase
  end

  assign code_next = octant[0] ? {octant, 3'd7 - count} : {octant, count};

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else
      code <= code_next;
  end

endmodule
