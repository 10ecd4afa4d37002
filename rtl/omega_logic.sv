`timescale 1ns/1ps
// omega-inject-clock logic
//
// Three clock domains: PCLK holds the APB registers, REF runs the sequencer and the lock detector, and FB counts
// the divided ring clock and watches for a missing reference. Single bits cross through two-flop synchronisers,
// the FB count and the REF activity through Gray codes, and register words through a toggle handshake.
// A missing reference turns the pump and the injection off from the FB domain without waiting for REF.
module omega_logic (
  input  logic        PCLK,
  input  logic        PRESETn,
  input  logic        PSEL,
  input  logic        PENABLE,
  input  logic        PWRITE,
  input  logic [7:0]  PADDR,
  input  logic [31:0] PWDATA,
  output logic [31:0] PRDATA,
  output logic        PREADY,
  output logic        PSLVERR,

  input  logic        REF,
  input  logic        FB,
  input  logic        VCTRL_HI,
  input  logic        VCTRL_LO,

  output logic        BIAS_EN,
  output logic        REG_EN,
  output logic        HOLD,
  output logic        TRACK_EN,
  output logic        INJ_EN,
  output logic        BAND_FAST,
  output logic [6:0]  BAND
);

  logic        ref_rst_n;
  logic        fb_rst_n;
  logic [5:0]  control_pclk;
  logic [31:0] config_pclk;
  logic [5:0]  control;
  logic [31:0] config_word;
  logic [22:0] status_ref;
  logic [22:0] status_pclk;
  logic [11:0] fb_gray;
  logic [11:0] fb_gray_ref;
  logic [11:0] fb_count;
  logic        lost;
  logic        lost_ref;
  logic        lost_pclk;
  logic        vctrl_hi_ref;
  logic        vctrl_lo_ref;
  logic        lost_clear;
  logic [2:0]  ref_gray;
  logic        track_en;
  logic        inj_en;
  logic [2:0]  band;
  logic [3:0]  state;
  logic        lol;
  logic        cal_fail;
  logic        drift_limit;
  logic [11:0] count;

  // Resets
  omega_reset_sync ref_reset (.clk(REF), .rst_in_n(PRESETn), .rst_n(ref_rst_n));
  omega_reset_sync fb_reset (.clk(FB), .rst_in_n(PRESETn), .rst_n(fb_rst_n));

  // Registers
  omega_apb_regs registers (
    .pclk(PCLK), .presetn(PRESETn), .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE), .paddr(PADDR),
    .pwdata(PWDATA), .prdata(PRDATA), .pready(PREADY), .pslverr(PSLVERR),
    .control(control_pclk), .config_word(config_pclk), .status(status_pclk), .ref_lost(lost_pclk)
  );

  // PCLK to REF
  omega_bus_crossing #(.WIDTH(38), .RESET({6'd0, 8'd160, 8'd16, 8'd8, 4'd4, 4'd4})) settings_crossing (
    .source_clk(PCLK), .source_rst_n(PRESETn), .source_data({control_pclk, config_pclk}),
    .destination_clk(REF), .destination_rst_n(ref_rst_n), .destination_data({control, config_word})
  );

  // REF to PCLK
  assign status_ref = {count, drift_limit, band, cal_fail, lol, state == 4'd7, state};

  omega_bus_crossing #(.WIDTH(23)) status_crossing (
    .source_clk(REF), .source_rst_n(ref_rst_n), .source_data(status_ref),
    .destination_clk(PCLK), .destination_rst_n(PRESETn), .destination_data(status_pclk)
  );

  omega_sync lost_to_pclk (.clk(PCLK), .rst_n(PRESETn), .d(lost), .q(lost_pclk));

  // FB to REF
  omega_sync #(.WIDTH(12)) fb_count_sync (.clk(REF), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_ref));
  omega_sync lost_to_ref (.clk(REF), .rst_n(ref_rst_n), .d(lost), .q(lost_ref));

  assign fb_count = gray_to_binary(fb_gray_ref);

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int bit_index = 10; bit_index >= 0; bit_index--) binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return binary;
  endfunction

  // Comparator flags
  omega_sync vctrl_hi_sync (.clk(REF), .rst_n(ref_rst_n), .d(VCTRL_HI), .q(vctrl_hi_ref));
  omega_sync vctrl_lo_sync (.clk(REF), .rst_n(ref_rst_n), .d(VCTRL_LO), .q(vctrl_lo_ref));

  // REF domain
  omega_sequencer sequencer (
    .clk(REF), .rst_n(ref_rst_n),
    .start(control[0]), .drift_en(control[1]), .override_en(control[2]), .override_band(control[5:3]),
    .window_units(config_word[3:0]), .lock_windows(config_word[7:4]), .settle_units(config_word[15:8]),
    .filter_units(config_word[23:16]), .glide_units(config_word[31:24]),
    .fb_count(fb_count), .ref_lost(lost_ref), .vctrl_hi(vctrl_hi_ref), .vctrl_lo(vctrl_lo_ref),
    .bias_en(BIAS_EN), .reg_en(REG_EN), .hold(HOLD), .track_en(track_en), .inj_en(inj_en),
    .band_fast(BAND_FAST), .band(band), .lost_clear(lost_clear), .ref_gray(ref_gray),
    .state(state), .lol(lol), .cal_fail(cal_fail), .drift_limit(drift_limit), .count(count)
  );

  // FB domain
  omega_fb_domain fb_domain (
    .fb(FB), .rst_n(fb_rst_n), .ref_gray(ref_gray), .tracking(track_en), .lost_clear(lost_clear),
    .fb_gray(fb_gray), .lost(lost)
  );

  // The FB domain's flag gates the pump and the injection at once, ahead of the REF domain's own response
  assign TRACK_EN = track_en & ~lost;
  assign INJ_EN = inj_en & ~lost;

  // Thermometer band code, one line for each step
  assign BAND = 7'h7F >> (3'd7 - band);

endmodule
