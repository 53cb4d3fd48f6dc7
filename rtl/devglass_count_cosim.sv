// devglass_count with its pins packed for ngspice d_cosim

// ivlng steps Verilog time in the precision, which must keep clk edges apart
`timescale 1ps/1ps
`default_nettype none

// d_cosim maps the first node of its input list to the MSB of the vector.
module devglass_count_cosim (
  input  logic [4:0] inputs,
  output logic [1:0] outputs
);

  devglass_count core (
    .clk       (inputs[4]),
    .clk_ref   (inputs[3]),
    .rst_n     (inputs[2]),
    .start     (inputs[1]),
    .win_short (inputs[0]),
    .scan_out  (outputs[1]),
    .done      (outputs[0])
  );

endmodule

`default_nettype wire
