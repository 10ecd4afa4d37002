`timescale 1ns/1ps
// FB counter and missing-reference detector
//
// The counter runs on every FB edge and leaves in Gray code, so the REF domain can sample it at any time. The
// detector watches a Gray count of REF cycles and flags the reference as missing after two FB samples without a
// change (sixteen while the tracking loop is off, because band search may run the ring several times too fast).
// The flag is cleared only by the REF domain, through lost_clear, because FB may have stopped by then.
module omega_fb_domain (
  input  logic        fb,
  input  logic        rst_n,
  input  logic [2:0]  ref_gray,
  input  logic        tracking,
  input  logic        lost_clear,
  output logic [11:0] fb_gray,
  output logic        lost
);

  localparam logic [4:0] LIMIT_TRACKING = 5'd2;
  localparam logic [4:0] LIMIT_SEARCH = 5'd16;

  logic [11:0] fb_count;
  logic [11:0] fb_count_next;
  logic [2:0]  ref_meta;
  logic [2:0]  ref_seen;
  logic [2:0]  ref_previous;
  logic        tracking_seen;
  logic [4:0]  unchanged;
  logic [4:0]  unchanged_next;
  logic [4:0]  limit;
  logic        clear_n;

  // FB count in Gray code
  assign fb_count_next = fb_count + 12'd1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // REF activity, first sampled on the falling edge because in lock the rising FB edge coincides with REF's. The
  // second stage runs on the rising edge, so the compare and count below get a whole FB period at the fastest band
  // and only the plain flop-to-flop stage gets half of it.
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) ref_meta <= '0;
    else ref_meta <= ref_gray;
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) ref_seen <= '0;
    else ref_seen <= ref_meta;
  end

  omega_sync tracking_sync (.clk(fb), .rst_n(rst_n), .d(tracking), .q(tracking_seen));

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) ref_previous <= '0;
    else ref_previous <= ref_seen;
  end

  assign limit = tracking_seen ? LIMIT_TRACKING : LIMIT_SEARCH;
  assign unchanged_next = (ref_seen != ref_previous) ? 5'd0
                        : (unchanged == LIMIT_SEARCH) ? unchanged : unchanged + 5'd1;

  // The clear is released while the reference runs again, so the flag's input is then low and the release
  // cannot set it.
  assign clear_n = rst_n & ~lost_clear;

  always_ff @(posedge fb or negedge clear_n) begin
    if (!clear_n) begin
      unchanged <= '0;
      lost <= 1'b0;
    end else begin
      unchanged <= unchanged_next;
      if (unchanged_next >= limit) lost <= 1'b1;
    end
  end

endmodule
