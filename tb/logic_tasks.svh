// Reports, APB tasks and waits shared by the logic testbenches

int failures = 0;
int cases = 0;

task automatic report(input string name, input string problems);
  cases++;
  if (problems == "") begin
    $display("case %s: pass", name);
  end else begin
    failures++;
    $display("case %s: FAIL:%s", name, problems);
  end
endtask

task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
  @(posedge PCLK);
  PSEL <= 1'b1;
  PENABLE <= 1'b0;
  PWRITE <= 1'b1;
  PADDR <= address;
  PWDATA <= data;
  @(posedge PCLK);
  PENABLE <= 1'b1;
  @(negedge PCLK);
  error = PSLVERR;
  @(posedge PCLK);
  PSEL <= 1'b0;
  PENABLE <= 1'b0;
  PWRITE <= 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output bit error);
  @(posedge PCLK);
  PSEL <= 1'b1;
  PENABLE <= 1'b0;
  PWRITE <= 1'b0;
  PADDR <= address;
  @(posedge PCLK);
  PENABLE <= 1'b1;
  @(negedge PCLK);
  data = PRDATA;
  error = PSLVERR;
  @(posedge PCLK);
  PSEL <= 1'b0;
  PENABLE <= 1'b0;
endtask

function automatic logic [3:0] state();
  return dut.sequencer.state;
endfunction

// Waits count plant steps of 0.5 ns, never seconds
task automatic run_us(input real microseconds);
  longint stop;
  stop = plant_steps + longint'(microseconds * 1000.0 / STEP_NS);
  while (plant_steps < stop) #(STEP_NS);
endtask

task automatic wait_state(input logic [3:0] target, input real limit_us, output bit reached);
  longint stop;
  stop = plant_steps + longint'(limit_us * 1000.0 / STEP_NS);
  while (state() != target && plant_steps < stop) #(STEP_NS);
  reached = state() == target;
endtask

task automatic wait_ref_cycles(input int cycles);
  int start;
  longint stop;
  start = ref_edges;
  stop = plant_steps + longint'(cycles) * 200;
  while (ref_edges - start < cycles && plant_steps < stop) #(STEP_NS);
endtask

task automatic reset_logic();
  bit error;
  PRESETn = 1'b0;
  plant_restart();
  run_us(0.2);
  PRESETn = 1'b1;
  run_us(0.1);
  apb_write(CONFIG, BENCH_CONFIG, error);
endtask

task automatic start_logic(input logic [31:0] control);
  bit error;
  apb_write(CTRL, control, error);
endtask

// Speed at which a band reaches a frequency at a given vctrl
function automatic real speed_for(input real ring, input int band, input real volts);
  return ring / (F_BAND3 * (BAND_RATIO ** (3.0 - real'(band))) * ((volts / VMID) ** RING_GAIN));
endfunction
