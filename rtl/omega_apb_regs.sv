`timescale 1ns/1ps
// APB register block in the PCLK domain
module omega_apb_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [5:0]  control,
  output logic [31:0] config_word,
  input  logic [22:0] status,
  input  logic        ref_lost
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] COUNT  = 8'h08;
  localparam logic [7:0] CONFIG = 8'h0C;

  localparam logic [31:0] CTRL_WRITABLE = 32'h0000_0077;
  localparam logic [31:0] CONFIG_RESET = {8'd160, 8'd16, 8'd8, 4'd4, 4'd4};

  logic        access;
  logic        mapped;
  logic        legal;
  logic        control_legal;
  logic        config_legal;
  logic [31:0] control_word;
  logic [31:0] status_word;
  logic [31:0] count_word;

  assign access = psel & penable;
  assign mapped = paddr == CTRL || paddr == STATUS || paddr == COUNT || paddr == CONFIG;

  // Reserved bits, read-only registers and zero lengths are refused
  assign control_legal = (pwdata & ~CTRL_WRITABLE) == 32'd0;
  assign config_legal = pwdata[3:0] != 4'd0 && pwdata[7:4] != 4'd0 && pwdata[15:8] != 8'd0
                     && pwdata[23:16] != 8'd0 && pwdata[31:24] != 8'd0;

  always_comb begin
    legal = mapped;
    if (pwrite) begin
      case (paddr)
        CTRL:    legal = control_legal;
        CONFIG:  legal = config_legal;
        default: legal = 1'b0;
      endcase
    end
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      control <= '0;
      config_word <= CONFIG_RESET;
    end else if (access && pwrite && legal) begin
      if (paddr == CTRL) control <= {pwdata[6:4], pwdata[2:0]};
      if (paddr == CONFIG) config_word <= pwdata;
    end
  end

  // Read data
  assign control_word = {25'd0, control[5:3], 1'b0, control[2:0]};
  assign status_word = {20'd0, status[10], status[9:7], status[6], ref_lost, status[5:4], status[3:0]};
  assign count_word = {20'd0, status[22:11]};

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        CTRL:    prdata = control_word;
        STATUS:  prdata = status_word;
        COUNT:   prdata = count_word;
        CONFIG:  prdata = config_word;
        default: prdata = '0;
      endcase
    end
  end

  assign pready = 1'b1;
  assign pslverr = access & ~legal;

endmodule
