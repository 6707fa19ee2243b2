// Self-checking bench of the calibration FSM around a threshold model of both searches.
`timescale 1ns / 1ps
module taurx_cal_tb;

  localparam int THRESHOLD_CODE = 80;
  localparam int DONE_CYCLES = 30;

  logic clk = 1'b0;
  logic en;                       // unknown until the supply is up, as on silicon
  logic [1:0] sa_out = 2'b00;
  logic [7:0] trim;
  logic [6:0] agc_trim;
  logic sa_clk, cal, cal_done;

  taurx_cal dut (.*);

  always #50 clk = ~clk;

  // SEARCH MODEL
  // Each comparator reads high when its code lies above the null, as the strongarms do.
  int chain_null;
  int agc_null;
  always @(posedge sa_clk) begin
    sa_out[0] <= (trim > chain_null);
    sa_out[1] <= (agc_trim > agc_null);
  end

  int failures = 0;
  int unknowns = 0;

  task automatic check(input bit condition, input string text);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, text);
    end
  endtask

  task automatic check_known(input string when);
    // Icarus 13 reports a known concatenation as unknown in $isunknown, so the reduction is used.
    if ((^{trim, agc_trim, sa_clk, cal, cal_done}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t %s: trim=%b agc_trim=%b sa_clk=%b cal=%b cal_done=%b", $time, when, trim, agc_trim,
               sa_clk, cal, cal_done);
    end
  endtask

  task automatic calibrate(input int chain, input int agc);
    int cycles;
    int expected;
    chain_null = chain;
    agc_null = agc;
    en = 1'b0;
    #5;
    check_known("in reset");
    check(!cal_done && !cal, "reset leaves cal or cal_done high");
    check(trim == 8'd144 && agc_trim == 7'd64, "reset codes are not zero trim plus the threshold code");
    repeat (2) @(negedge clk);
    en = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < 40) begin
      @(posedge clk);
      #1;
      check_known("calibrating");
      cycles++;
      if (cal_done) check(!cal, "cal still high when cal_done rises");
    end
    check(cal_done, $sformatf("no cal_done after %0d cycles", cycles));
    check(cycles <= DONE_CYCLES, $sformatf("calibration took %0d cycles", cycles));
    expected = chain + THRESHOLD_CODE > 255 ? 255 : chain + THRESHOLD_CODE;
    check(trim == expected, $sformatf("chain null %0d gives trim %0d, not %0d", chain, trim, expected));
    check(agc_trim == agc, $sformatf("AGC null %0d gives agc_trim %0d", agc, agc_trim));
    repeat (5) @(posedge clk);
    #1;
    check(trim == expected && cal_done && !cal, "codes or flags move after cal_done");
    check(sa_clk == 1'b0, "strobes go on after calibration");
  endtask

  // CASES
  initial begin
    #1 en = 1'b0;
    #1 check_known("with en low from power-up");
    calibrate(97, 19);
    calibrate(0, 0);
    calibrate(64, 64);
    calibrate(175, 127);
    calibrate(200, 90);       // saturates at 255
    calibrate(255, 1);

    // en low in the middle of a search resets at once
    chain_null = 30;
    en = 1'b1;
    repeat (12) @(posedge clk);
    en = 1'b0;
    #2;
    check(!cal && !cal_done && trim == 8'd144, "en low during calibration does not reset");
    check_known("after a mid-search reset");
    calibrate(30, 10);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
