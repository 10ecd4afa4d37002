// Ports, register map and states shared by the logic testbenches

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
