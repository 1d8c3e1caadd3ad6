// READY marks the carrier valid from the fourth clock rise after power-down and reset end.
module nr_ctrl #(
  // Three periods at 257.5 kHz, the fastest trimmed clock, last 11.65 us
  parameter int EDGES = 4
) (
  input  logic CLK,
  input  logic PD,      // power-down, active high
  input  logic RESETB,  // from nr_valid: power-on reset and thresholds up, active low
  output logic READY
);

  logic clear;
  logic [EDGES-1:0] stages;

  assign clear = PD | ~RESETB;

  // The first stage takes a constant one, so the chain is its own release synchroniser: a
  // reset that ends close to a clock rise can only add one edge to the count.
  always_ff @(posedge CLK or posedge clear)
    if (clear) stages <= '0;
    else       stages <= {stages[EDGES-2:0], 1'b1};

  assign READY = stages[EDGES-1];

endmodule
