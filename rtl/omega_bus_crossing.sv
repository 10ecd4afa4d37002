`timescale 1ns/1ps
// Multi-bit crossing by a toggle request and acknowledge
//
// The source loads its hold register only while no transfer is open, and the destination copies it once the
// synchronised request has moved, so the copied bits have been stable for two destination cycles. Neither side
// waits on the other, so a stopped clock freezes the copy but never stalls the running side.
module omega_bus_crossing #(
  parameter int              WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_data
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic             request_seen;

  // source side
  omega_sync acknowledge_sync (
    .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_seen)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      hold <= RESET;
      request <= 1'b0;
    end else if (request == acknowledge_seen && hold != source_data) begin
      hold <= source_data;
      request <= ~request;
    end
  end

  // destination side
  omega_sync request_sync (
    .clk(destination_clk), .rst_n(destination_rst_n), .d(request), .q(request_seen)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      destination_data <= RESET;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      destination_data <= hold;
      acknowledge <= request_seen;
    end
  end

endmodule
