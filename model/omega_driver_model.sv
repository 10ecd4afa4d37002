`timescale 1ns/1ps
// The logic and an APB master that runs the bring-up driver, for d_cosim
//
// The driver runs in C as a coroutine behind omega_dpi_clock, which is called on every PCLK edge while the bus
// is free and at the end of every transfer. It returns the next access, and the master runs it as a setup and an
// access cycle. Both vectors stay within 32 bits, because ngspice's Verilator shim shifts a plain int.
module omega_driver_model (
  input  logic [5:0]  inputs,
  output logic [20:0] outputs
);

  import "DPI-C" function int omega_dpi_clock(input int read_data, output int offset, output int write_data,
                                              output int done);

  localparam int IDLE = 0;
  localparam int READ = 1;
  localparam int WRITE = 2;

  logic        pclk;
  logic        presetn;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [12:0] controls;
  logic [7:0]  outcome;

  assign pclk = inputs[5];
  assign presetn = inputs[4];

  omega_logic logic_core (
    .PCLK(pclk), .PRESETn(presetn), .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr),
    .PWDATA(pwdata), .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
    .REF(inputs[3]), .FB(inputs[2]), .VCTRL_HI(inputs[1]), .VCTRL_LO(inputs[0]),
    .BIAS_EN(controls[12]), .REG_EN(controls[11]), .HOLD(controls[10]), .TRACK_EN(controls[9]),
    .INJ_EN(controls[8]), .BAND_FAST(controls[7]), .BAND(controls[6:0])
  );

  // APB master
  always_ff @(posedge pclk or negedge presetn) begin
    int kind;
    int offset;
    int write_data;
    int done;

    if (!presetn) begin
      psel <= 1'b0;
      penable <= 1'b0;
      pwrite <= 1'b0;
      paddr <= '0;
      pwdata <= '0;
      outcome <= '0;
    end else if (psel && !penable) begin
      penable <= 1'b1;
    end else begin
      kind = omega_dpi_clock(prdata, offset, write_data, done);
      outcome <= done[7:0];
      psel <= kind != IDLE;
      penable <= 1'b0;
      pwrite <= kind == WRITE;
      paddr <= offset[7:0];
      pwdata <= write_data;
    end
  end

  assign outputs = {controls, outcome};

endmodule
