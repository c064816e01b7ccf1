// ============================================================================
// tb_far_sar_reset.sv        far_sar outputs known after every reset
// ============================================================================

`timescale 1ns/1ps

module tb_far_sar_reset;

  localparam int NOUT = 24;

  logic clk, en, cmp, clk_run;
  logic [5:0] code, null_code, null_dac;
  logic nulling, done, sat, trim, ph, cmp_en;
  int unknown = 0;
  int checks  = 0;

  far_sar dut (.clk, .en, .cmp, .code, .null_code, .null_dac, .nulling, .done, .sat, .trim, .ph,
               .cmp_en);

  always begin
    #500;
    if (clk_run) clk = ~clk;
  end

  // ---- comparator model: target code 37, core offset 45 units ---------------
  // set only at a strobe (CLK falling while CMP_EN high)
  always @(negedge clk)
    if (cmp_en === 1'b1)
      cmp <= nulling ? (45 + (63 - 2 * int'(null_dac)) * 4 > 0)
           : ph      ? (37 * 16 + 8 > code * 16)
           :           (code * 16 > 37 * 16 + 8);

  // ---- checks ---------------------------------------------------------------
  task automatic check(input string when);
    logic [NOUT-1:0] outputs;
    outputs = {null_dac, null_code, nulling, cmp_en, ph, trim, sat, done, code};
    checks++;
    for (int i = 0; i < NOUT; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown++;
        $display("UNKNOWN t=%0t %s: output bit %0d of {null_dac null_code nulling cmp_en ph trim sat done code}",
                 $time, when, i);
      end
  endtask

  task automatic cycles_checked(input int n, input string when);
    repeat (n) begin
      @(posedge clk);
      #1 check(when);
    end
  endtask

  // ---- the run --------------------------------------------------------------
  // Icarus starts every flop at x. EN is driven low from time 0 with the clock still (x to 0 is a
  // falling edge). CMP stays x until the first strobe, as an unset comparator latch would, so a
  // decision read before its strobe shows up as x.
  initial begin
    clk     = 1'b0;
    clk_run = 1'b0;
    cmp     = 1'bx;
    en      = 1'b0;

    // power-up: EN low, no clock, then the clock
    #1 check("EN low at power-up, no clock");
    #1000 check("EN low at power-up, no clock");
    clk_run = 1'b1;
    cycles_checked(3, "EN low, clock running");

    // a whole trim
    #200 en = 1'b1;
    #1 check("right after the release");
    cycles_checked(40, "trim after the release");
    if (done !== 1'b1 || code !== 6'd37 || null_code !== 6'd37)
      $display("NOTE: trim ended at code %0d null %0d, done %b", code, null_code, done);

    // EN low after DONE
    #300 en = 1'b0;
    #1 check("EN low after DONE");

    // EN low during the null
    #2000 en = 1'b1;
    cycles_checked(12, "null after the second release");
    en = 1'b0;
    #1 check("EN low in the null");
    cycles_checked(2, "EN low in the null, clock running");

    // EN low mid-search
    #300 en = 1'b1;
    cycles_checked(22, "trim after the third release");
    en = 1'b0;
    #1 check("EN low mid-search");
    cycles_checked(2, "EN low mid-search, clock running");

    // EN low with the clock stopped, released while stopped, then the clock restarts
    #300 en = 1'b1;
    cycles_checked(10, "trim");
    clk_run = 1'b0;
    #3000 en = 1'b0;
    #1 check("EN low, clock stopped");
    #1000 en = 1'b1;
    #1 check("EN released, clock stopped");
    #3000 clk_run = 1'b1;
    cycles_checked(40, "trim after a release with the clock stopped");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
