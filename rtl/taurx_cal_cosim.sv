// Vector wrapper of the calibration FSM for ngspice d_cosim.
`timescale 1ns / 1ps
module taurx_cal_cosim (
    input  logic [3:0]  inputs,   // clk, en, sa_out[1], sa_out[0]
    output logic [17:0] outputs   // trim[7:0], agc_trim[6:0], sa_clk, cal, cal_done
);

  taurx_cal calibration (
      .clk(inputs[3]),
      .en(inputs[2]),
      .sa_out(inputs[1:0]),
      .trim(outputs[17:10]),
      .agc_trim(outputs[9:3]),
      .sa_clk(outputs[2]),
      .cal(outputs[1]),
      .cal_done(outputs[0])
  );

endmodule
