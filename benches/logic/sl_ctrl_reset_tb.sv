// sl_ctrl reset test
`timescale 1ps/1ps

module sl_ctrl_reset_tb;

  logic        clk, rst_n, reg_we, early, div;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, locked, lol, fail;
  logic [14:0] band_therm;
  logic [7:0]  trim;
  logic [4:0]  nsel;

  sl_ctrl dut (.*);

  logic [53:0] outputs, seen_unknown;
  assign outputs = {reg_rdata, bias_en, ring_rst, pause, retain, inj_en, div_sync, filt, band_therm, trim, nsel,
                    locked, lol, fail};

  // Flag every output bit that is ever unknown once reset has been applied
  task automatic check(input string when);
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("unknown output bit %0d %s at %0t ps", i, when, $time);
      end
  endtask

  // REF at 250 MHz; DIV a little faster, asynchronous to it
  initial begin
    clk = 1'b1;
    forever #2000 clk = ~clk;
  end
  initial begin
    div = 1'b0;
    #700;
    forever #1900 div = ~div;
  end

  int cycle = 0;
  always @(negedge clk) cycle <= cycle + 1;

  initial begin
    seen_unknown = '0;
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 4'd4;
    reg_wdata = 16'd0;
    early     = 1'b0;

    // Check in reset, then after release with the sequence running from a start
    $display("reset test: reset held");
    #10000;
    check("in reset");
    @(posedge clk) rst_n = 1'b1;
    for (int k = 0; k < 16; k++) begin
      @(posedge clk) reg_addr = 4'(k);
      #10 check("after reset, register read");
    end
    $display("reset test: start written");
    @(posedge clk) begin
      reg_addr  = 4'd0;
      reg_wdata = 16'h0051;
      reg_we    = 1'b1;
    end
    @(posedge clk) begin
      reg_we   = 1'b0;
      reg_addr = 4'd4;
    end
    repeat (1600) begin
      @(posedge clk) early = $urandom_range(0, 1);
      #10 check("while running");
    end

    $display("reset test: %0d cycles, state %0d", cycle, reg_rdata[3:0]);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("reset_test_done");
    $finish;
  end

endmodule
