// Ports, APB tasks and waits shared by the logic testbenches

localparam logic [7:0] CTRL = 8'h00;
localparam logic [7:0] STATUS = 8'h04;
localparam logic [7:0] COUNT = 8'h08;
localparam logic [7:0] CONFIG = 8'h0C;

localparam logic [3:0] IDLE = 4'd0;
localparam logic [3:0] BIAS = 4'd1;
localparam logic [3:0] REGULATE = 4'd2;
localparam logic [3:0] SEARCH = 4'd3;
localparam logic [3:0] TRACK = 4'd4;
localparam logic [3:0] SETTLE = 4'd5;
localparam logic [3:0] INJECT = 4'd6;
localparam logic [3:0] LOCKED = 4'd7;
localparam logic [3:0] FAIL = 4'd8;

// Shortened glide wait and the product's other defaults: 64-cycle windows, 4 lock windows, 128 settle cycles
// and a 256-cycle drift filter
localparam logic [31:0] BENCH_CONFIG = {8'd90, 8'd16, 8'd8, 4'd4, 4'd4};
localparam int WINDOW = 64;

logic        PCLK = 1'b0;
logic        PRESETn = 1'b0;
logic        PSEL = 1'b0;
logic        PENABLE = 1'b0;
logic        PWRITE = 1'b0;
logic [7:0]  PADDR = 8'd0;
logic [31:0] PWDATA = 32'd0;
wire  [31:0] PRDATA;
wire         PREADY;
wire         PSLVERR;
wire         REF;
wire         FB;
wire         VCTRL_HI;
wire         VCTRL_LO;
wire         BIAS_EN;
wire         REG_EN;
wire         HOLD;
wire         TRACK_EN;
wire         INJ_EN;
wire         BAND_FAST;
wire  [6:0]  BAND;

omega_logic dut (.*);

bit pclk_running = 1'b1;

always #10 if (pclk_running) PCLK = ~PCLK;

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
