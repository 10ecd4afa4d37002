`timescale 1ns/1ps
// omega_logic with one input and one output vector, for d_cosim
module omega_logic_cosim (
  input  logic [48:0] inputs,
  output logic [46:0] outputs
);

  omega_logic logic_core (
    .PCLK(inputs[48]), .PRESETn(inputs[47]), .PSEL(inputs[46]), .PENABLE(inputs[45]), .PWRITE(inputs[44]),
    .PADDR(inputs[43:36]), .PWDATA(inputs[35:4]),
    .REF(inputs[3]), .FB(inputs[2]), .VCTRL_HI(inputs[1]), .VCTRL_LO(inputs[0]),
    .PRDATA(outputs[33:2]), .PREADY(outputs[1]), .PSLVERR(outputs[0]),
    .BIAS_EN(outputs[46]), .REG_EN(outputs[45]), .HOLD(outputs[44]), .TRACK_EN(outputs[43]),
    .INJ_EN(outputs[42]), .BAND_FAST(outputs[41]), .BAND(outputs[40:34])
  );

endmodule
