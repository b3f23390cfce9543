// sl_ctrl in the transistor loop
//
// Bench fixture, not part of the IP. d_cosim takes vectors whose first listed bit is the most significant; the
// ngspice shim reads at most 32 bits a port, so the outputs are split in two. The run starts from preset codes: a short prologue on a private 2 ps clock writes the
// registers through sl_ctrl's own port and lets its sequencer walk to the injection-settle state, while the
// outputs show the preset values that the analog operating point was solved with. Then REF clocks it.
// With STAND_IN_DIV defined, the divider stand-in's counter runs here too, because two co-simulation
// libraries in one ngspice process crash it.
`timescale 1ps/1ps

module sl_ctrl_cosim #(
  parameter int NSEL = 16,
  parameter int BAND = 0,
  parameter int TRIM = 128,
  parameter int CTRL = 16'h0031
)
`ifdef STAND_IN_DIV
(
  input  logic [4:0]  din,
  output logic [27:0] codes,
  output logic [10:0] controls
);
  logic ref_clk, early, div, div_ck, div_refb, div_out;
  assign {ref_clk, early, div, div_ck, div_refb} = din;
`else
(
  input  logic [2:0]  din,
  output logic [27:0] codes,
  output logic [9:0]  controls
);
  logic ref_clk, early, div;
  assign {ref_clk, early, div} = din;
`endif

  logic        prologue, prologue_clk, rst_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;

  logic bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, locked, lol, fail;
  logic [14:0] band_therm;
  logic [7:0]  trim;
  logic [4:0]  nsel;

  sl_ctrl ctrl (
    .clk(prologue ? prologue_clk : ref_clk), .rst_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .early, .div,
    .bias_en, .ring_rst, .pause, .retain, .inj_en, .div_sync, .filt,
    .band_therm, .trim, .nsel, .locked, .lol, .fail
  );

  // Preset outputs during the prologue
  logic [14:0] preset_therm;
  always_comb for (int i = 0; i < 15; i++) preset_therm[i] = BAND > i;

  logic [9:0] control_out;
  always_comb begin
    if (prologue) begin
      codes       = {preset_therm, 8'(TRIM), 5'(NSEL)};
      control_out = {1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 3'b000};
    end else begin
      codes       = {band_therm, trim, nsel};
      control_out = {bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, locked, lol, fail};
    end
  end

`ifdef STAND_IN_DIV
  assign controls = {control_out, div_out};

  // Divider stand-in: arm on REFB's rise while SYNC is high, reload on the next falling CK edge
  logic armed = 1'b0, reload = 1'b0;
  always @(posedge div_refb or posedge reload) begin
    if (reload) armed <= 1'b0;
    else        armed <= control_out[4];
  end
  always @(negedge div_ck) reload <= armed;

  // Rising edges since DIV last rose: the aligned edge counts as zero
  logic [4:0] count = 5'd0, next_count;
  logic [4:0] modulus;
  assign modulus = codes[4:0];
  assign next_count = reload ? 5'd1 : (count == modulus - 5'd1) ? 5'd0 : count + 5'd1;
  always @(posedge div_ck or posedge control_out[7]) begin
    if (control_out[7]) begin
      count   <= 5'd0;
      div_out <= 1'b0;
    end else begin
      count   <= next_count;
      div_out <= next_count < (modulus >> 1);
    end
  end
`else
  assign controls = control_out;
`endif

  task automatic tick;
    prologue_clk = 1'b0;
    #1;
    prologue_clk = 1'b1;
    #1;
  endtask

  task automatic write_register(input logic [3:0] addr, input logic [15:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    tick();
    reg_we    = 1'b0;
  endtask

  // Run the prologue
  initial begin
    prologue     = 1'b1;
    prologue_clk = 1'b1;
    rst_n        = 1'b1;
    reg_addr     = 4'd0;
    reg_wdata    = 16'd0;
    reg_we       = 1'b0;
    // Reset needs a falling rst_n, because Verilator starts it at 0, which is no edge
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    write_register(4'd1, 16'(NSEL));
    write_register(4'd2, 16'(BAND));
    write_register(4'd3, 16'(TRIM));
    write_register(4'd0, 16'(CTRL));
    reg_addr = 4'd4;
    repeat (200) begin
      if (reg_rdata[3:0] == 4'd4) break;
      tick();
    end
    if (reg_rdata[3:0] != 4'd4) $display("sl_ctrl_cosim: prologue did not reach the injection-settle state");
    wait (ref_clk == 1'b1);
    prologue = 1'b0;
    $display("sl_ctrl_cosim: prologue done at %0t ps", $time);
  end

  // Report state changes
  logic [3:0] last_state = 4'hf;
  always @(negedge ref_clk) if (!prologue) begin
    if (ctrl.state_q != last_state) $display("sl_ctrl_cosim: %0t ps state %0d trim %0d", $time, ctrl.state_q, trim);
    last_state = ctrl.state_q;
  end

endmodule
