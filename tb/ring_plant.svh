// Ring, tracking loop and reference around the logic, after the model's equations

localparam real STEP_NS = 0.5;
localparam real VMID = 1.175;
localparam real VLOW = 1.10;
localparam real VHIGH = 1.25;
localparam real HYSTERESIS = 0.005;
localparam real VSTOP = 0.7;
localparam real VMAX = 1.55;
localparam real F_BAND3 = 680e6;
localparam real BAND_RATIO = 1.19;
localparam real RING_GAIN = 2.05;
localparam real KI = 3.7e4;             // V/s for one cycle of PFD error
localparam real KP = 0.03;              // V for one cycle of PFD error
localparam real BETA = 0.4;
localparam real HOLD_S = 200e-12;       // offset that injection holds on either side
localparam real FAST_NS = 200.0;        // fast band step
localparam real GLIDE_RATE = 0.0008;    // glide in ln f per µs

// Plant settings, written by the cases
real fref_hz = 100e6;
bit  ref_running = 1'b1;
real speed = 1.0;
real speed_target = 1.0;
real speed_rate = 0.0;                  // change of speed per µs towards speed_target
real leak_v_per_us = 0.0;
bit  pump_broken = 1'b0;

// Plant state
real phase_ref = 0.0;
real phase_fb = 0.0;
real pfd_error = 0.0;
real vintegral = VMID;
real vctrl = VMID;
real band_position = 0.0;
real ring_hz = 0.0;
bit  vctrl_high_flag = 1'b0;
bit  vctrl_low_flag = 1'b0;
bit  track_previous = 1'b0;
bit  inject_previous = 1'b0;
bit  ref_level = 1'b0;
bit  fb_level = 1'b0;
logic [6:0] band_previous = 7'd0;

// Monitors, cleared by plant_clear
real last_ref_rise_ns = 0.0;
int  fb_edges = 0;
int  ref_edges = 0;
int  thermometer_errors = 0;
int  multi_line_steps = 0;
int  steps_during_glide = 0;
int  glide_steps = 0;
real last_glide_step_ns = -1.0;
real least_glide_spacing_ns = 1e30;
int  injection_start_errors = 0;
int  slips = 0;
bit  slipping = 1'b0;
longint plant_steps = 0;

function automatic real wrapped(input real phase);
  return phase - $floor(phase + 0.5);
endfunction

function automatic int ones(input logic [6:0] lines);
  int total = 0;
  for (int line = 0; line < 7; line++) total += int'(lines[line]);
  return total;
endfunction

function automatic real band_hz(input real position, input real volts);
  if (volts < VSTOP) return 0.0;
  return speed * F_BAND3 * (BAND_RATIO ** (3.0 - position)) * ((volts / VMID) ** RING_GAIN);
endfunction

task automatic plant_clear();
  fb_edges = 0;
  ref_edges = 0;
  thermometer_errors = 0;
  multi_line_steps = 0;
  steps_during_glide = 0;
  glide_steps = 0;
  last_glide_step_ns = -1.0;
  least_glide_spacing_ns = 1e30;
  injection_start_errors = 0;
  slips = 0;
  slipping = 1'b0;
endtask

task automatic plant_restart();
  ref_running = 1'b1;
  speed = 1.0;
  speed_target = 1.0;
  speed_rate = 0.0;
  leak_v_per_us = 0.0;
  pump_broken = 1'b0;
  pfd_error = 0.0;
  vintegral = VMID;
  vctrl = VMID;
  band_position = real'(ones(BAND));
  band_previous = BAND;
  plant_clear();
endtask

assign REF = ref_level;
assign FB = fb_level;
assign VCTRL_HI = vctrl_high_flag;
assign VCTRL_LO = vctrl_low_flag;

always #(STEP_NS) begin
  real dt;
  real fref_now;
  real band_target;
  real band_speed;
  real offset;
  bit  ref_rise;
  bit  ring_running;

  dt = STEP_NS * 1e-9;
  plant_steps++;

  // temperature and process
  if (speed < speed_target) speed = (speed + speed_rate * STEP_NS * 1e-3 > speed_target) ? speed_target
                                    : speed + speed_rate * STEP_NS * 1e-3;
  else if (speed > speed_target) speed = (speed - speed_rate * STEP_NS * 1e-3 < speed_target) ? speed_target
                                         : speed - speed_rate * STEP_NS * 1e-3;

  // reference
  fref_now = ref_running ? fref_hz : 0.0;
  phase_ref += fref_now * dt;
  ref_rise = !ref_level && (phase_ref - $floor(phase_ref)) < 0.5;
  ref_level = (phase_ref - $floor(phase_ref)) < 0.5;
  if (ref_rise) begin
    ref_edges++;
    last_ref_rise_ns = $realtime;
  end

  // band lines
  if (PRESETn && (BAND & (BAND + 7'd1)) != 7'd0) thermometer_errors++;
  if (BAND != band_previous && !BAND_FAST && PRESETn) begin
    if (ones(BAND) - ones(band_previous) != 1 && ones(band_previous) - ones(BAND) != 1) multi_line_steps++;
    if (band_position != real'(ones(band_previous))) steps_during_glide++;
    if (last_glide_step_ns >= 0.0 && $realtime - last_glide_step_ns < least_glide_spacing_ns)
      least_glide_spacing_ns = $realtime - last_glide_step_ns;
    last_glide_step_ns = $realtime;
    glide_steps++;
  end
  band_previous = BAND;
  band_target = real'(ones(BAND));
  band_speed = BAND_FAST ? STEP_NS / FAST_NS : GLIDE_RATE * STEP_NS * 1e-3 / $ln(BAND_RATIO);
  if (band_position < band_target) band_position = (band_position + band_speed > band_target) ? band_target
                                                   : band_position + band_speed;
  else if (band_position > band_target) band_position = (band_position - band_speed < band_target) ? band_target
                                                        : band_position - band_speed;

  // ring and divider
  ring_running = BIAS_EN && REG_EN;
  ring_hz = ring_running ? band_hz(band_position, vctrl) : 0.0;
  phase_fb += ring_hz / 8.0 * dt;

  // PFD, pump and filter
  if (TRACK_EN && !track_previous) pfd_error = wrapped(phase_ref - phase_fb);
  if (TRACK_EN) begin
    pfd_error += (fref_now - ring_hz / 8.0) * dt;
    if (pfd_error > 1.0) pfd_error -= 1.0;
    if (pfd_error < -1.0) pfd_error += 1.0;
  end
  if (TRACK_EN && !pump_broken) begin
    vintegral += KI * pfd_error * dt;
    if (vintegral > VMAX) vintegral = VMAX;
    if (vintegral < 0.0) vintegral = 0.0;
    vctrl = vintegral + KP * pfd_error;
  end else begin
    if (!TRACK_EN) vintegral -= leak_v_per_us * STEP_NS * 1e-3;
    if (vintegral < 0.0) vintegral = 0.0;
    vctrl = vintegral;
  end
  if (HOLD) begin
    vintegral = VMID;
    vctrl = VMID;
  end
  track_previous = TRACK_EN;

  // injection
  offset = wrapped(phase_ref - phase_fb);
  if (INJ_EN && !inject_previous && (pfd_error > HOLD_S * fref_hz || pfd_error < -HOLD_S * fref_hz))
    injection_start_errors++;
  inject_previous = INJ_EN;
  if (INJ_EN && ring_running && ring_hz > 0.0) begin
    if (pfd_error > HOLD_S * fref_hz || pfd_error < -HOLD_S * fref_hz) begin
      if (!slipping) slips++;
      slipping = 1'b1;
    end else begin
      slipping = 1'b0;
      if (ref_rise) begin
        phase_fb += BETA * offset;
        pfd_error -= BETA * offset;
      end
    end
  end else begin
    slipping = 1'b0;
  end

  if (!fb_level && (phase_fb - $floor(phase_fb)) < 0.5 && ring_hz > 0.0) fb_edges++;
  fb_level = (phase_fb - $floor(phase_fb)) < 0.5;

  // window comparator
  if (vctrl > VHIGH + HYSTERESIS) vctrl_high_flag = 1'b1;
  if (vctrl < VHIGH - HYSTERESIS) vctrl_high_flag = 1'b0;
  if (vctrl < VLOW - HYSTERESIS) vctrl_low_flag = 1'b1;
  if (vctrl > VLOW + HYSTERESIS) vctrl_low_flag = 1'b0;
end
