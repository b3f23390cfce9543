// d_cosim fixture of the transistor loop bench, run alone
`timescale 1ps/1ps

module sl_ctrl_cosim_tb;

  localparam int NSEL = 16, BAND = 10, TRIM = 51;

  logic        ref_clk, early, div;
  logic [27:0] codes;
  logic [9:0]  controls;

  sl_ctrl_cosim #(.NSEL(NSEL), .BAND(BAND), .TRIM(TRIM)) fixture (.din({ref_clk, early, div}), .codes, .controls);

  logic [14:0] therm;
  logic [7:0]  trim;
  logic [4:0]  nsel;
  logic        bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, locked, lol, fail;
  assign {therm, trim, nsel} = codes;
  assign {bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, locked, lol, fail} = controls;

  localparam logic [14:0] PRESET_THERM = 15'((32'd1 << BAND) - 1);

  // REF from 1 ns as in the loop bench; DIV at REF's rate, EARLY alternating
  initial begin
    ref_clk = 1'b0;
    #1000;
    forever begin
      ref_clk = 1'b1;
      #2000;
      ref_clk = 1'b0;
      #2000;
    end
  end
  initial begin
    div = 1'b0;
    #1030;
    forever begin
      div = 1'b1;
      #2000;
      div = 1'b0;
      #2000;
    end
  end
  initial early = 1'b0;
  always @(posedge ref_clk) early <= ~early;

  int errors = 0, tracking_at = -1;

  task automatic expect_that(input logic condition, input string what, input int cycle);
    if (!condition) begin
      errors++;
      $display("fixture: cycle %0d: %s", cycle, what);
    end
  endtask

  initial begin
    @(negedge fixture.prologue);
    $display("fixture: prologue over at %0t ps", $time);
    for (int k = 0; k < 16; k++) begin
      @(posedge ref_clk) #100;
      expect_that(bias_en && !ring_rst && !pause, "bias on and the ring running", k);
      expect_that(inj_en, "injection on", k);
      expect_that(nsel == 5'(NSEL) && therm == PRESET_THERM, "N and band at their presets", k);
      if (tracking_at < 0) expect_that(trim == 8'(TRIM), "trim at its preset", k);
      else expect_that(trim >= 8'(TRIM - 2) && trim <= 8'(TRIM + 2), "trim within 2 codes of its preset", k);
      if (fixture.ctrl.state_q == 4'd7 && tracking_at < 0) tracking_at = k;
    end
    expect_that(tracking_at >= 0 && tracking_at <= 10, "tracking within 10 cycles of the prologue", tracking_at);
    $display("fixture: tracking from cycle %0d after the prologue", tracking_at);
    $display("fixture_errors = %0d", errors);
    $display("fixture_test_done");
    $finish;
  end

endmodule
