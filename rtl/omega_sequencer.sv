`timescale 1ns/1ps
// Start-up sequencer, lock detector and drift tracking, all clocked by REF
//
// The sequencer brings up bias and regulator, searches the eight bands by bisection with vctrl held at vmid,
// then tracks, waits out a settling time and only then enables injection, so that injection cannot capture the
// other crossing of stage 1. Every decision uses windows of REF cycles in which the FB count is read from a
// synchronised Gray code, so a stopped ring reads zero and nothing waits on FB. Once locked, a vctrl flag held
// for the drift filter steps the band by one, and the next step waits for the glide time.
module omega_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        drift_en,
  input  logic        override_en,
  input  logic [2:0]  override_band,
  input  logic [3:0]  window_units,
  input  logic [3:0]  lock_windows,
  input  logic [7:0]  settle_units,
  input  logic [7:0]  filter_units,
  input  logic [7:0]  glide_units,

  input  logic [11:0] fb_count,
  input  logic        ref_lost,
  input  logic        vctrl_hi,
  input  logic        vctrl_lo,

  output logic        bias_en,
  output logic        reg_en,
  output logic        hold,
  output logic        track_en,
  output logic        inj_en,
  output logic        band_fast,
  output logic [2:0]  band,
  output logic        lost_clear,
  output logic [2:0]  ref_gray,

  output logic [3:0]  state,
  output logic        lol,
  output logic        cal_fail,
  output logic        drift_limit,
  output logic [11:0] count
);

  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] BIAS     = 4'd1;
  localparam logic [3:0] REGULATE = 4'd2;
  localparam logic [3:0] SEARCH   = 4'd3;
  localparam logic [3:0] TRACK    = 4'd4;
  localparam logic [3:0] SETTLE   = 4'd5;
  localparam logic [3:0] INJECT   = 4'd6;
  localparam logic [3:0] LOCKED   = 4'd7;
  localparam logic [3:0] FAIL     = 4'd8;

  localparam logic [1:0] BISECT       = 2'd0;
  localparam logic [1:0] MEASURE_CODE = 2'd1;
  localparam logic [1:0] MEASURE_NEXT = 2'd2;

  localparam logic [15:0] BIAS_CYCLES = 16'd256;
  localparam logic [15:0] REGULATE_CYCLES = 16'd256;
  localparam logic [4:0]  TIMEOUT_WINDOWS = 5'd16;
  localparam logic [1:0]  SEARCH_TRIES = 2'd3;
  localparam logic [1:0]  COMMIT_AGE = 2'd3;

  // REF activity for the FB domain
  logic [2:0] ref_cycle;
  logic [2:0] ref_cycle_next;

  assign ref_cycle_next = ref_cycle + 3'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_cycle <= '0;
      ref_gray <= '0;
    end else begin
      ref_cycle <= ref_cycle_next;
      ref_gray <= ref_cycle_next ^ (ref_cycle_next >> 1);
    end
  end

  // Derived lengths
  logic [7:0]  window_length;
  logic [11:0] filter_length;
  logic [11:0] settle_length;
  logic [15:0] glide_length;

  assign window_length = {window_units, 4'd0};
  assign filter_length = {filter_units, 4'd0};
  assign settle_length = {settle_units, 4'd0};
  assign glide_length = {glide_units, 8'd0};

  // Loss of reference seen from the REF domain
  logic lost_event;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lost_clear <= 1'b0;
    else lost_clear <= ref_lost;
  end

  assign lost_event = ref_lost & ~lost_clear;

  // Count windows
  logic [7:0]  window_cycle;
  logic [11:0] window_base;
  logic        window_discard;
  logic        window_end;
  logic        window_restart;
  logic [11:0] pending_count;
  logic [1:0]  pending_age;
  logic        pending;
  logic        result;
  logic        count_good;
  logic        good_window;

  assign window_end = window_cycle >= window_length - 8'd1;

  // A result waits four cycles so that a reference loss, which reaches this domain two cycles after REF
  // returns, can still void the window that spans it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle <= '0;
      window_base <= '0;
      window_discard <= 1'b1;
      pending_count <= '0;
      pending_age <= '0;
      pending <= 1'b0;
      count <= '0;
    end else if (window_restart) begin
      window_cycle <= '0;
      window_base <= fb_count;
      window_discard <= 1'b1;
      pending <= 1'b0;
    end else begin
      if (window_end) begin
        window_cycle <= '0;
        window_base <= fb_count;
        window_discard <= 1'b0;
        if (!window_discard) begin
          pending_count <= fb_count - window_base;
          pending_age <= '0;
          pending <= 1'b1;
        end
      end else begin
        window_cycle <= window_cycle + 8'd1;
      end

      if (pending) begin
        if (pending_age == COMMIT_AGE) begin
          pending <= 1'b0;
          count <= pending_count;
        end else begin
          pending_age <= pending_age + 2'd1;
        end
      end
    end
  end

  assign result = pending && pending_age == COMMIT_AGE;

  // vctrl flag filters
  logic [11:0] high_time;
  logic [11:0] low_time;
  logic        high_held;
  logic        low_held;
  logic        far_flag;
  logic        far_held;
  logic        filter_reset;
  logic        ring_slow;
  logic        ring_fast;
  logic        track_high;
  logic        track_low;
  logic        track_far;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_time <= '0;
      low_time <= '0;
    end else begin
      if (!vctrl_hi || filter_reset) high_time <= '0;
      else if (!high_held) high_time <= high_time + 12'd1;
      if (!vctrl_lo || filter_reset) low_time <= '0;
      else if (!low_held) low_time <= low_time + 12'd1;
    end
  end

  assign high_held = high_time >= filter_length;
  assign low_held = low_time >= filter_length;
  assign far_flag = (band == 3'd0 && vctrl_hi) || (band == 3'd7 && vctrl_lo);
  assign far_held = (band == 3'd0 && high_held) || (band == 3'd7 && low_held);

  // Before lock a flag only counts while the last count agrees with it, so a loop that is still slewing vctrl
  // up from a stopped ring does not walk the band the wrong way.
  assign ring_slow = count <= {4'd0, window_length} + 12'd1;
  assign ring_fast = count + 12'd1 >= {4'd0, window_length};
  assign track_high = high_held && ring_slow;
  assign track_low = low_held && ring_fast;
  assign track_far = (band == 3'd0 && track_high) || (band == 3'd7 && track_low);

  assign count_good = pending_count + 12'd1 >= {4'd0, window_length}
                   && pending_count <= {4'd0, window_length} + 12'd1;
  assign good_window = count_good && !far_flag;

  // Sequencer
  logic [3:0]  state_next;
  logic [2:0]  band_next;
  logic [15:0] timer;
  logic [15:0] timer_next;
  logic [1:0]  search_phase;
  logic [1:0]  search_phase_next;
  logic [2:0]  search_bit;
  logic [2:0]  search_bit_next;
  logic [2:0]  code;
  logic [2:0]  code_next;
  logic [11:0] code_count;
  logic [11:0] code_count_next;
  logic        code_known;
  logic        code_known_next;
  logic [3:0]  good_count;
  logic [3:0]  good_count_next;
  logic [4:0]  track_windows;
  logic [4:0]  track_windows_next;
  logic [1:0]  search_count;
  logic [1:0]  search_count_next;
  logic        ever_locked;
  logic        ever_locked_next;
  logic [15:0] glide_timer;
  logic [15:0] glide_timer_next;
  logic        lol_next;
  logic        cal_fail_next;
  logic        drift_limit_next;
  logic        at_target;
  logic [2:0]  trial_code;
  logic [11:0] distance_code;
  logic [11:0] distance_next;

  assign at_target = pending_count >= {4'd0, window_length};
  assign trial_code = at_target ? band : code;
  assign distance_code = code_count >= {4'd0, window_length} ? code_count - {4'd0, window_length}
                                                             : {4'd0, window_length} - code_count;
  assign distance_next = pending_count >= {4'd0, window_length} ? pending_count - {4'd0, window_length}
                                                                : {4'd0, window_length} - pending_count;

  always_comb begin
    state_next = state;
    band_next = band;
    timer_next = timer + 16'd1;
    search_phase_next = search_phase;
    search_bit_next = search_bit;
    code_next = code;
    code_count_next = code_count;
    code_known_next = code_known;
    good_count_next = good_count;
    track_windows_next = track_windows;
    search_count_next = search_count;
    ever_locked_next = ever_locked;
    glide_timer_next = glide_timer == 16'd0 ? 16'd0 : glide_timer - 16'd1;
    lol_next = lol;
    cal_fail_next = cal_fail;
    drift_limit_next = drift_limit;
    window_restart = 1'b0;
    filter_reset = 1'b0;

    case (state)
      IDLE: begin
        if (start) begin
          state_next = BIAS;
          timer_next = '0;
          lol_next = 1'b0;
          cal_fail_next = 1'b0;
          drift_limit_next = 1'b0;
          ever_locked_next = 1'b0;
          search_count_next = '0;
        end
      end

      BIAS: begin
        if (timer == BIAS_CYCLES - 16'd1) begin
          state_next = REGULATE;
          timer_next = '0;
        end
      end

      REGULATE: begin
        if (timer == REGULATE_CYCLES - 16'd1) begin
          state_next = SEARCH;
          search_phase_next = BISECT;
          search_bit_next = 3'b010;
          code_next = 3'd0;
          code_known_next = 1'b0;
          band_next = override_en ? override_band : 3'd4;
          window_restart = 1'b1;
        end
      end

      SEARCH: begin
        if (override_en) begin
          state_next = TRACK;
          band_next = override_band;
          good_count_next = '0;
          track_windows_next = '0;
          window_restart = 1'b1;
        end else if (result) begin
          window_restart = 1'b1;
          case (search_phase)
            BISECT: begin
              code_next = trial_code;
              if (at_target) begin
                code_count_next = pending_count;
                code_known_next = 1'b1;
              end
              if (search_bit != 3'b000) begin
                search_bit_next = search_bit >> 1;
                band_next = trial_code | search_bit;
              end else if (!at_target && !code_known) begin
                search_phase_next = MEASURE_CODE;
                band_next = trial_code;
              end else if (trial_code != 3'd7) begin
                search_phase_next = MEASURE_NEXT;
                band_next = trial_code + 3'd1;
              end else begin
                state_next = TRACK;
                band_next = trial_code;
                good_count_next = '0;
                track_windows_next = '0;
              end
            end
            MEASURE_CODE: begin
              code_count_next = pending_count;
              search_phase_next = MEASURE_NEXT;
              band_next = code + 3'd1;
            end
            default: begin
              state_next = TRACK;
              band_next = distance_next < distance_code ? band : code;
              good_count_next = '0;
              track_windows_next = '0;
            end
          endcase
        end
      end

      TRACK, SETTLE, INJECT: begin
        if (track_far) begin
          state_next = FAIL;
          cal_fail_next = 1'b1;
        end else if (!override_en && (track_high || track_low)) begin
          state_next = TRACK;
          band_next = track_high ? band - 3'd1 : band + 3'd1;
          good_count_next = '0;
          filter_reset = 1'b1;
          window_restart = 1'b1;
        end else if (window_end && track_windows == TIMEOUT_WINDOWS - 5'd1) begin
          window_restart = 1'b1;
          if (search_count == SEARCH_TRIES - 2'd1) begin
            state_next = FAIL;
            cal_fail_next = 1'b1;
          end else begin
            state_next = SEARCH;
            search_count_next = search_count + 2'd1;
            search_phase_next = BISECT;
            search_bit_next = 3'b010;
            code_next = 3'd0;
            code_known_next = 1'b0;
            band_next = 3'd4;
          end
        end else begin
          if (window_end) track_windows_next = track_windows + 5'd1;
          if (state == SETTLE && timer == {4'd0, settle_length} - 16'd1) begin
            state_next = INJECT;
            good_count_next = '0;
          end
          if (result) begin
            if (!good_window) begin
              state_next = TRACK;
              good_count_next = '0;
            end else if (state != SETTLE) begin
              good_count_next = good_count + 4'd1;
              if (good_count + 4'd1 >= lock_windows) begin
                good_count_next = '0;
                timer_next = '0;
                if (state == TRACK) begin
                  state_next = SETTLE;
                end else begin
                  state_next = LOCKED;
                  ever_locked_next = 1'b1;
                  search_count_next = '0;
                  glide_timer_next = '0;
                end
              end
            end
          end
        end
      end

      LOCKED: begin
        if (far_held || (result && !count_good)) begin
          state_next = TRACK;
          lol_next = 1'b1;
          drift_limit_next = drift_limit | far_held;
          good_count_next = '0;
          track_windows_next = '0;
          filter_reset = 1'b1;
        end else if (drift_en && !override_en && glide_timer == 16'd0 && (high_held || low_held)) begin
          band_next = high_held ? band - 3'd1 : band + 3'd1;
          glide_timer_next = glide_length;
          filter_reset = 1'b1;
        end
      end

      default: begin
      end
    endcase

    // A lost reference discards the open window. After a first lock we resume tracking, with a fresh timeout
    // if injection was on. Before it we search again, because the band under trial may be far off.
    if (lost_event && state != IDLE && state != BIAS && state != REGULATE && state_next != FAIL) begin
      window_restart = 1'b1;
      filter_reset = 1'b1;
      good_count_next = '0;
      if (ever_locked) begin
        state_next = TRACK;
        if (state == INJECT || state == LOCKED) track_windows_next = '0;
      end else begin
        state_next = SEARCH;
        search_phase_next = BISECT;
        search_bit_next = 3'b010;
        code_next = 3'd0;
        code_known_next = 1'b0;
        band_next = override_en ? override_band : 3'd4;
      end
    end

    if (!start) begin
      state_next = IDLE;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      band <= '0;
      timer <= '0;
      search_phase <= BISECT;
      search_bit <= '0;
      code <= '0;
      code_count <= '0;
      code_known <= 1'b0;
      good_count <= '0;
      track_windows <= '0;
      search_count <= '0;
      ever_locked <= 1'b0;
      glide_timer <= '0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      drift_limit <= 1'b0;
    end else begin
      state <= state_next;
      band <= band_next;
      timer <= timer_next;
      search_phase <= search_phase_next;
      search_bit <= search_bit_next;
      code <= code_next;
      code_count <= code_count_next;
      code_known <= code_known_next;
      good_count <= good_count_next;
      track_windows <= track_windows_next;
      search_count <= search_count_next;
      ever_locked <= ever_locked_next;
      glide_timer <= glide_timer_next;
      lol <= lol_next;
      cal_fail <= cal_fail_next;
      drift_limit <= drift_limit_next;
    end
  end

  // Registered enables
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      reg_en <= 1'b0;
      hold <= 1'b0;
      track_en <= 1'b0;
      inj_en <= 1'b0;
      band_fast <= 1'b0;
    end else begin
      bias_en <= state_next != IDLE;
      reg_en <= state_next != IDLE && state_next != BIAS;
      hold <= state_next == REGULATE || state_next == SEARCH || state_next == FAIL;
      track_en <= state_next == TRACK || state_next == SETTLE || state_next == INJECT || state_next == LOCKED;
      inj_en <= state_next == INJECT || state_next == LOCKED;
      band_fast <= state_next == SEARCH || state_next == TRACK;
    end
  end

endmodule
