// nr_ctrl for d_cosim, with one input and one output vector.
`timescale 1ns/1ps

// The shim counts ngspice's time in ticks of the simulation precision, so the timescale above
// must stay: with Icarus' default of 1 s no time would pass in the logic.
module nr_ctrl_cosim (
  input  logic [2:0] in,   // {CLK, PD, RESETB}, in d_cosim's node order
  output logic [0:0] out   // READY
);

  nr_ctrl ctrl (
    .CLK    (in[2]),
    .PD     (in[1]),
    .RESETB (in[0]),
    .READY  (out[0])
  );

endmodule
