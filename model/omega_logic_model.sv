`timescale 1ns/1ps
// omega_logic_cosim narrowed to the bits the behavioural loop drives and reads
//
// ngspice's Verilator shim shifts a plain int by the bit index, so bits 32 and up of a d_cosim vector land on the
// wrong bit. The model only writes CTRL, so the address and the upper write data are tied low here and both
// vectors stay within 32 bits.
module omega_logic_model (
  input  logic [15:0] inputs,
  output logic [12:0] outputs
);

  logic [46:0] wide;

  omega_logic_cosim logic_wrapper (
    .inputs({inputs[15:11], 8'h00, 25'd0, inputs[10:4], inputs[3:0]}),
    .outputs(wide)
  );

  assign outputs = wide[46:34];

endmodule
