`timescale 1ns/1ps
// Reset test of the logic in every sequencer state, four-state (Icarus)
module omega_reset_tb;

  `include "logic_ports.svh"
  `include "ring_plant.svh"
  `include "logic_tasks.svh"

  int unknown_after_reset = 0;

  function automatic int unknown_outputs();
    logic [46:0] outputs;
    int total;
    outputs = {BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST, BAND, PRDATA, PREADY, PSLVERR};
    total = 0;
    for (int index = 0; index < 47; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) total++;
    return total;
  endfunction

  function automatic bit reset_values();
    return {BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST, BAND} === 13'd0 && PRDATA === 32'd0
           && PREADY === 1'b1 && PSLVERR === 1'b0;
  endfunction

  // Reset with every clock stopped, before any clock has run
  task automatic case_power_up();
    string problems;
    int unknown;
    problems = "";
    ref_running = 1'b0;
    pclk_running = 1'b0;
    PRESETn = 1'b0;
    #5;
    unknown = unknown_outputs();
    unknown_after_reset += unknown;
    if (unknown != 0) problems = {problems, $sformatf(" %0d outputs unknown", unknown)};
    else if (!reset_values()) problems = {problems, " outputs not at their reset values"};
    pclk_running = 1'b1;
    ref_running = 1'b1;
    report("reset_power_up", problems);
  endtask

  // Reset in one state with REF stopped, then a fresh start
  task automatic case_state(input string name, input logic [3:0] target, input real frequency, input real ring_speed);
    string problems;
    bit reached;
    int unknown;
    problems = "";
    reset_logic();
    fref_hz = frequency;
    speed = ring_speed;
    speed_target = ring_speed;
    start_logic(32'h1);
    wait_state(target, 200.0, reached);
    if (!reached) begin
      report(name, $sformatf(" state %0d never reached", target));
      return;
    end
    wait_ref_cycles(10);
    ref_running = 1'b0;
    #3;
    PRESETn = 1'b0;
    #2;
    unknown = unknown_outputs();
    unknown_after_reset += unknown;
    if (unknown != 0) problems = {problems, $sformatf(" %0d outputs unknown", unknown)};
    else if (!reset_values()) problems = {problems, " outputs not at their reset values"};
    run_us(0.5);
    ref_running = 1'b1;
    run_us(0.2);
    PRESETn = 1'b1;
    run_us(0.1);
    if (state() !== IDLE) problems = {problems, " sequencer not idle after reset"};
    speed = 1.0;
    speed_target = 1.0;
    fref_hz = 100e6;
    start_logic(32'h1);
    wait_state(LOCKED, 120.0, reached);
    if (!reached) problems = {problems, $sformatf(" not locked after the reset, state %0d", state())};
    report(name, problems);
  endtask

  initial begin
    case_power_up();
    case_state("reset_bias", BIAS, 100e6, 1.0);
    case_state("reset_regulate", REGULATE, 100e6, 1.0);
    case_state("reset_search", SEARCH, 100e6, 1.0);
    case_state("reset_track", TRACK, 70e6, 1.0);
    case_state("reset_settle", SETTLE, 70e6, 1.0);
    case_state("reset_inject", INJECT, 100e6, 1.0);
    case_state("reset_locked", LOCKED, 70e6, 1.0);
    case_state("reset_fail", FAIL, 100e6,
               800e6 / 1.05 / (F_BAND3 * (BAND_RATIO ** 3.0) * ((VHIGH / VMID) ** RING_GAIN)));
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $display("end of cases");
    $finish;
  end

endmodule
