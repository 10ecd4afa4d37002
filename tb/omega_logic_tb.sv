`timescale 1ns/1ps
// Self-checking testbench of the logic with its loops closed around the ring model (Verilator)
module omega_logic_tb;

  `include "logic_ports.svh"
  `include "ring_plant.svh"
  `include "logic_tasks.svh"

  // State history
  logic [3:0] trace [0:63];
  int         trace_length = 0;
  real        track_entry_ns = 0.0;
  real        inject_entry_ns = 0.0;
  logic [3:0] seen_state = IDLE;
  int         zero_counts = 0;
  logic [11:0] count_seen = 12'd0;

  always @(dut.sequencer.state) begin
    if (trace_length < 64) trace[trace_length] = dut.sequencer.state;
    trace_length++;
    if (dut.sequencer.state == TRACK) track_entry_ns = $realtime;
    if (dut.sequencer.state == INJECT) inject_entry_ns = $realtime;
  end

  always @(dut.sequencer.count) if (dut.sequencer.count == 12'd0 && dut.sequencer.state != IDLE) zero_counts++;

  task automatic clear_trace();
    trace_length = 0;
    zero_counts = 0;
  endtask

  function automatic string trace_text();
    string text = "";
    for (int index = 0; index < trace_length && index < 64; index++) text = {text, $sformatf(" %0d", trace[index])};
    return text;
  endfunction

  function automatic bit visited(input logic [3:0] target);
    for (int index = 0; index < trace_length && index < 64; index++) if (trace[index] == target) return 1'b1;
    return 1'b0;
  endfunction

  function automatic logic [3:0] trace_after(input logic [3:0] target);
    for (int index = trace_length - 2; index >= 0; index--) if (index < 63 && trace[index] == target) return trace[index + 1];
    return IDLE;
  endfunction

  // Checks common to every locked case
  task automatic check_locked(inout string problems);
    logic [31:0] data;
    bit error;
    apb_read(STATUS, data, error);
    if (data[3:0] != LOCKED || !data[4]) problems = {problems, $sformatf(" status %h not locked", data)};
    if (data[6]) problems = {problems, " ref_lost set"};
    if (data[7]) problems = {problems, " cal_fail set"};
    if (data[10:8] != 3'(ones(BAND))) problems = {problems, " status band differs from BAND"};
    apb_read(COUNT, data, error);
    if (data > 32'(WINDOW + 1) || data + 1 < 32'(WINDOW)) problems = {problems, $sformatf(" count %0d", data)};
    if (vctrl < VLOW || vctrl > VHIGH) problems = {problems, $sformatf(" vctrl %.3f outside the window", vctrl)};
    if (!INJ_EN || !TRACK_EN) problems = {problems, " tracking or injection off"};
  endtask

  task automatic check_plant(inout string problems);
    if (thermometer_errors != 0) problems = {problems, " BAND not a thermometer code"};
    if (multi_line_steps != 0) problems = {problems, " glide moved more than one line"};
    if (injection_start_errors != 0) problems = {problems, " injection enabled outside the hold range"};
    if (slips != 0) problems = {problems, $sformatf(" %0d slips", slips)};
  endtask

  // Start at one reference and one speed
  task automatic case_start(input string name, input real frequency, input real ring_speed);
    string problems = "";
    bit reached;
    reset_logic();
    fref_hz = frequency;
    speed = ring_speed;
    speed_target = ring_speed;
    clear_trace();
    start_logic(32'h1);
    wait_state(LOCKED, 120.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked, state %0d", state())};
    else begin
      if (trace_length != 7 || trace[0] != BIAS || trace[1] != REGULATE || trace[2] != SEARCH || trace[3] != TRACK
          || trace[4] != SETTLE || trace[5] != INJECT || trace[6] != LOCKED)
        problems = {problems, $sformatf(" states out of order:%s", trace_text())};
      if ((inject_entry_ns - track_entry_ns) * frequency * 1e-9 < real'(4 * WINDOW + 128))
        problems = {problems, " injection before the lock windows and the settle time"};
      run_us(20.0);
      check_locked(problems);
    end
    check_plant(problems);
    report(name, problems);
  endtask

  // Reference lost in one state and restarted
  task automatic case_lost(input string name, input real frequency, input logic [3:0] target, input real ring_speed);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    real missing;
    real held;
    bit was_tracking;
    bit was_injecting;
    bit never_locked;
    reset_logic();
    fref_hz = frequency;
    speed = ring_speed;
    speed_target = ring_speed;
    clear_trace();
    start_logic(32'h1);
    wait_state(target, 120.0, reached);
    if (!reached) begin
      report(name, $sformatf(" state %0d never reached", target));
      return;
    end
    never_locked = !visited(LOCKED);
    wait_ref_cycles(10);
    was_tracking = TRACK_EN;
    was_injecting = INJ_EN;
    held = vintegral;
    ref_running = 1'b0;
    missing = last_ref_rise_ns + 1e9 / frequency;
    while ((TRACK_EN || INJ_EN) && $realtime - missing < 100.0) #(STEP_NS);
    if (was_tracking)
      $display("note %s: pump and injection off %.2f FB cycles after the missing edge", name,
               ($realtime - missing) * ring_hz / 8.0 * 1e-9);
    // 3 FB cycles once injection aligns the edges, and up to 3.5 at another phase, with one plant step of margin
    if (was_tracking && ($realtime - missing) * ring_hz / 8.0 * 1e-9 > (was_injecting ? 3.05 : 3.55))
      problems = {problems, $sformatf(" pump and injection off %.2f FB cycles after the missing edge",
                                      ($realtime - missing) * ring_hz / 8.0 * 1e-9)};
    run_us(3.0);
    if (was_tracking && (vintegral - held > 0.005 || held - vintegral > 0.005))
      problems = {problems, $sformatf(" vctrl moved %.3f V", vintegral - held)};
    apb_read(STATUS, data, error);
    if (REG_EN && !data[6]) problems = {problems, " ref_lost not reported"};
    clear_trace();
    ref_running = 1'b1;
    wait_ref_cycles(8);
    plant_clear();
    wait_state(LOCKED, 150.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked after the reference returned, state %0d", state())};
    else begin
      if (target > SEARCH && target != LOCKED && never_locked && trace_length > 0 && trace[0] != SEARCH)
        problems = {problems, $sformatf(" band search not restarted:%s", trace_text())};
      if (target == LOCKED && trace_length > 0 && trace[0] != TRACK)
        problems = {problems, $sformatf(" tracking not resumed:%s", trace_text())};
      run_us(5.0);
      check_locked(problems);
    end
    check_plant(problems);
    report(name, problems);
  endtask

  // Reference lost while band search tries band 4 on a slow ring that needs band 0
  task automatic case_lost_band4();
    string problems = "";
    bit reached;
    reset_logic();
    fref_hz = 100e6;
    speed = speed_for(800e6, 0, 1.20);
    speed_target = speed;
    start_logic(32'h1);
    wait_state(SEARCH, 20.0, reached);
    wait_ref_cycles(40);
    if (ones(BAND) != 4) problems = {problems, " band 4 not under trial"};
    ref_running = 1'b0;
    run_us(3.0);
    ref_running = 1'b1;
    plant_clear();
    wait_state(LOCKED, 150.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked, state %0d band %0d", state(), ones(BAND))};
    else begin
      run_us(5.0);
      check_locked(problems);
    end
    check_plant(problems);
    report("ref_lost_search_band4_slow", problems);
  endtask

  // Reference lost long enough for vctrl to leak below the ring's threshold
  task automatic case_long_loss(input string name, input real frequency);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    int edges;
    reset_logic();
    fref_hz = frequency;
    start_logic(32'h1);
    wait_state(LOCKED, 120.0, reached);
    if (!reached) begin
      report(name, " not locked before the loss");
      return;
    end
    leak_v_per_us = 0.05;
    ref_running = 1'b0;
    run_us(20.0);
    edges = fb_edges;
    run_us(5.0);
    if (fb_edges != edges) problems = {problems, " ring still running"};
    clear_trace();
    ref_running = 1'b1;
    wait_ref_cycles(200);
    apb_read(STATUS, data, error);
    if (data[6]) problems = {problems, " ref_lost still set with the ring stopped"};
    plant_clear();
    wait_state(LOCKED, 200.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked, state %0d", state())};
    else begin
      if (zero_counts == 0) problems = {problems, " no zero count read while the ring was stopped"};
      run_us(5.0);
      check_locked(problems);
    end
    check_plant(problems);
    report(name, problems);
  endtask

  // A frequency step that injection cannot hold
  task automatic case_loss_of_lock(input string name, input real frequency);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    reset_logic();
    fref_hz = frequency;
    start_logic(32'h1);
    wait_state(LOCKED, 120.0, reached);
    if (!reached) begin
      report(name, " not locked before the step");
      return;
    end
    speed = 1.25;
    speed_target = 1.25;
    clear_trace();
    wait_state(TRACK, 20.0, reached);
    if (!reached) problems = {problems, " loss of lock not seen"};
    if (INJ_EN) problems = {problems, " injection still on"};
    run_us(0.5);
    apb_read(STATUS, data, error);
    if (!data[5]) problems = {problems, " lol not set"};
    wait_state(LOCKED, 150.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked again, state %0d", state())};
    else begin
      run_us(1.0);
      apb_read(STATUS, data, error);
      if (!data[5]) problems = {problems, " lol not held"};
      if (data[11]) problems = {problems, " drift_limit set"};
    end
    slips = 0;
    check_plant(problems);
    report(name, problems);
  endtask

  // References outside the bands
  task automatic case_out_of_band(input string name, input real frequency, input real ring_speed,
                                  input int edge_band, output bit flagged);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    reset_logic();
    fref_hz = frequency;
    speed = ring_speed;
    speed_target = ring_speed;
    clear_trace();
    start_logic(32'h1);
    wait_state(FAIL, 200.0, reached);
    flagged = 1'b0;
    if (!reached) problems = {problems, $sformatf(" no calibration failure, state %0d", state())};
    else begin
      run_us(2.0);
      apb_read(STATUS, data, error);
      flagged = data[7] && !data[4];
      if (!data[7]) problems = {problems, " cal_fail not set"};
      if (data[4]) problems = {problems, " locked set"};
      if (visited(LOCKED)) problems = {problems, " reported lock on the way"};
      if (!visited(TRACK)) problems = {problems, " failed before a full search"};
      if (ones(BAND) != edge_band) problems = {problems, $sformatf(" band %0d", ones(BAND))};
      if (TRACK_EN || INJ_EN) problems = {problems, " tracking or injection on"};
    end
    report(name, problems);
  endtask

  // Drift to the edge band's far threshold once locked
  task automatic case_drift_limit();
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    reset_logic();
    fref_hz = 100e6;
    speed = speed_for(800e6, 0, 1.24);
    speed_target = speed;
    start_logic(32'h3);
    wait_state(LOCKED, 120.0, reached);
    if (!reached || ones(BAND) != 0) begin
      report("drift_limit_band0", $sformatf(" not locked on band 0, state %0d", state()));
      return;
    end
    speed_rate = 0.0005;
    speed_target = speed * 0.96;
    wait_state(FAIL, 200.0, reached);
    run_us(1.0);
    apb_read(STATUS, data, error);
    if (!reached) problems = {problems, $sformatf(" no calibration failure, state %0d", state())};
    if (!data[11]) problems = {problems, " drift_limit not set"};
    if (!data[5]) problems = {problems, " lol not set"};
    if (!data[7]) problems = {problems, " cal_fail not set"};
    report("drift_limit_band0", problems);
  endtask

  // Tracking that cannot succeed on the searched band
  task automatic case_timeout(input string name, input bit repaired);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    real entry;
    real windows;
    reset_logic();
    fref_hz = 92.7e6;
    pump_broken = 1'b1;
    start_logic(32'h1);
    wait_state(TRACK, 60.0, reached);
    entry = $realtime;
    wait_state(SEARCH, 60.0, reached);
    windows = ($realtime - entry) * fref_hz * 1e-9 / real'(WINDOW);
    if (!reached) problems = {problems, " no timeout"};
    else if (windows < 15.5 || windows > 17.5) problems = {problems, $sformatf(" timeout after %.1f windows", windows)};
    if (repaired) begin
      pump_broken = 1'b0;
      wait_state(LOCKED, 150.0, reached);
      if (!reached) problems = {problems, $sformatf(" not locked after the repair, state %0d", state())};
    end else begin
      wait_state(FAIL, 300.0, reached);
      run_us(1.0);
      apb_read(STATUS, data, error);
      if (!reached || !data[7]) problems = {problems, $sformatf(" no calibration failure, state %0d", state())};
    end
    report(name, problems);
  endtask

  // A drift step once locked, which must wait out the glide
  task automatic case_drift(input string name, input int locked_band, input real lock_volts, input real ramp);
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    int expected;
    reset_logic();
    fref_hz = 100e6;
    speed = speed_for(800e6, locked_band, lock_volts);
    speed_target = speed;
    start_logic(32'h3);
    wait_state(LOCKED, 120.0, reached);
    if (!reached || ones(BAND) != locked_band) begin
      report(name, $sformatf(" not locked on band %0d, state %0d band %0d", locked_band, state(), ones(BAND)));
      return;
    end
    plant_clear();
    expected = ramp < 1.0 ? locked_band - 1 : locked_band + 1;
    speed_rate = 0.0005;
    speed_target = speed * ramp;
    run_us(500.0);
    if (glide_steps != 1) problems = {problems, $sformatf(" %0d band steps", glide_steps)};
    if (steps_during_glide != 0) problems = {problems, " step during a glide"};
    if (ones(BAND) != expected) problems = {problems, $sformatf(" band %0d", ones(BAND))};
    if (state() != LOCKED) problems = {problems, $sformatf(" state %0d", state())};
    apb_read(STATUS, data, error);
    if (data[5]) problems = {problems, " lol set"};
    if (data[11]) problems = {problems, " drift_limit set"};
    check_plant(problems);
    report(name, problems);
  endtask

  // APB errors change nothing
  task automatic case_apb();
    string problems = "";
    bit error;
    logic [31:0] data;
    logic [31:0] before_control;
    logic [31:0] before_config;
    logic [7:0] offsets [0:5] = '{8'h10, 8'h14, 8'h40, 8'hFC, 8'h01, 8'h0E};
    reset_logic();
    apb_write(CONFIG, 32'h5A10_0834, error);
    if (error) problems = {problems, " legal CONFIG write refused"};
    apb_write(CTRL, 32'h0000_0052, error);
    if (error) problems = {problems, " legal CTRL write refused"};
    apb_read(CTRL, before_control, error);
    apb_read(CONFIG, before_config, error);
    if (before_control != 32'h52 || before_config != 32'h5A10_0834) problems = {problems, " read back differs"};
    foreach (offsets[index]) begin
      apb_write(offsets[index], 32'hFFFF_FFFF, error);
      if (!error) problems = {problems, $sformatf(" write to %h accepted", offsets[index])};
      apb_read(offsets[index], data, error);
      if (!error) problems = {problems, $sformatf(" read of %h accepted", offsets[index])};
    end
    apb_write(CTRL, 32'h0000_0009, error);
    if (!error) problems = {problems, " CTRL bit 3 accepted"};
    apb_write(CTRL, 32'h0000_0081, error);
    if (!error) problems = {problems, " CTRL bit 7 accepted"};
    apb_write(CTRL, 32'h8000_0001, error);
    if (!error) problems = {problems, " CTRL bit 31 accepted"};
    apb_write(STATUS, 32'h0, error);
    if (!error) problems = {problems, " STATUS write accepted"};
    apb_write(COUNT, 32'h0, error);
    if (!error) problems = {problems, " COUNT write accepted"};
    apb_write(CONFIG, 32'h5A10_0830, error);
    if (!error) problems = {problems, " zero window accepted"};
    apb_write(CONFIG, 32'h0010_0834, error);
    if (!error) problems = {problems, " zero glide wait accepted"};
    apb_read(CTRL, data, error);
    if (data != before_control) problems = {problems, " CTRL changed"};
    apb_read(CONFIG, data, error);
    if (data != before_config) problems = {problems, " CONFIG changed"};
    run_us(2.0);
    if (state() != IDLE) problems = {problems, " sequencer left IDLE"};
    apb_write(CTRL, 32'h0, error);
    report("apb_errors", problems);
  endtask

  // Band override skips the search
  task automatic case_override();
    string problems = "";
    bit reached;
    bit error;
    logic [31:0] data;
    reset_logic();
    fref_hz = 100e6;
    start_logic(32'h0000_0025);
    wait_state(TRACK, 30.0, reached);
    if (ones(BAND) != 2) problems = {problems, $sformatf(" band %0d in tracking", ones(BAND))};
    wait_state(LOCKED, 120.0, reached);
    if (!reached) problems = {problems, " not locked"};
    run_us(1.0);
    apb_read(STATUS, data, error);
    if (data[10:8] != 3'd2 || ones(BAND) != 2) problems = {problems, " band not the override"};
    check_plant(problems);
    report("band_override", problems);
  endtask

  localparam logic [3:0] LOST_STATES [0:6] = '{BIAS, REGULATE, SEARCH, TRACK, SETTLE, INJECT, LOCKED};
  localparam string LOST_NAMES [0:6] = '{"bias", "regulate", "search", "track", "settle", "inject", "locked"};

  longint step_limit = 400_000_000;

  always @(plant_steps) if (plant_steps > step_limit) begin
    $display("step limit reached after %0d cases", cases);
    $finish;
  end

  initial begin
    bit high_flagged;
    bit low_flagged;

    case_start("start_70_tt", 70e6, 1.0);
    case_start("start_100_tt", 100e6, 1.0);
    case_start("start_70_slow", 70e6, 0.7);
    case_start("start_100_slow", 100e6, 0.7);
    case_start("start_70_fast", 70e6, 1.4);
    case_start("start_100_fast", 100e6, 1.4);

    for (int index = 0; index < 7; index++) begin
      case_lost({"ref_lost_", LOST_NAMES[index], "_70"}, 70e6, LOST_STATES[index], 1.0);
      case_lost({"ref_lost_", LOST_NAMES[index], "_100"}, 100e6, LOST_STATES[index], 1.0);
    end
    case_lost_band4();
    case_long_loss("long_reference_loss_70", 70e6);
    case_long_loss("long_reference_loss_100", 100e6);

    case_loss_of_lock("loss_of_lock_70", 70e6);
    case_loss_of_lock("loss_of_lock_100", 100e6);

    case_out_of_band("calibration_failure_high", 100e6,
                     800e6 / 1.05 / (F_BAND3 * (BAND_RATIO ** 3.0) * ((VHIGH / VMID) ** RING_GAIN)), 0, high_flagged);
    case_out_of_band("calibration_failure_low", 70e6,
                     560e6 / 0.95 / (F_BAND3 * (BAND_RATIO ** -4.0) * ((VLOW / VMID) ** RING_GAIN)), 7, low_flagged);
    case_drift_limit();

    case_timeout("tracking_timeout", 1'b1);
    case_timeout("tracking_timeout_exhausted", 1'b0);

    case_drift("drift_faster_band", 3, 1.20, 0.88);
    case_drift("drift_slower_band", 3, 1.15, 1.12);

    case_apb();
    case_override();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("calibration_failure_flagged = %0d", high_flagged && low_flagged);
    $display("end of cases");
    $finish;
  end

endmodule
