// Power-up offset calibration of the taurx channel: AGC search, chain search, threshold code.
`timescale 1ns / 1ps
module taurx_cal #(
    parameter int unsigned WAIT_CYCLES = 6,
    parameter logic [7:0] THRESHOLD_CODE = 8'd80,  // Vsw over two DAC LSBs
    parameter logic [7:0] TRIM_ZERO = 8'd64,
    parameter logic [6:0] AGC_TRIM_ZERO = 7'd64
) (
    input  logic       clk,
    input  logic       en,          // low holds everything in reset
    input  logic [1:0] sa_out,      // [1] SA2 on the AGC preamp, [0] SA1 on the limiter output
    output logic [7:0] trim,
    output logic [6:0] agc_trim,
    output logic       sa_clk,
    output logic       cal,
    output logic       cal_done
);

  // RESET SYNCHRONISER
  // en low resets at once; its rising edge is released through two flops.
  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};

  logic reset_n;
  assign reset_n = en_sync[1];

  // SEQUENCE
  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    AGC_SEARCH,
    CHAIN_SEARCH,
    ADD_THRESHOLD,
    DONE
  } state_t;

  state_t state;
  logic [2:0] count;
  logic [2:0] bit_index;
  logic strobe_enable;

  logic [8:0] trim_sum;
  assign trim_sum = {1'b0, trim} + {1'b0, THRESHOLD_CODE};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      bit_index <= '0;
      strobe_enable <= 1'b0;
      trim <= TRIM_ZERO + THRESHOLD_CODE;
      agc_trim <= AGC_TRIM_ZERO;
      cal <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal <= 1'b1;
          count <= 3'(WAIT_CYCLES - 1);
          state <= SETTLE;
        end

        SETTLE:
          if (count == 0) begin
            agc_trim <= 7'b1000000;
            bit_index <= 3'd6;
            strobe_enable <= 1'b1;
            state <= AGC_SEARCH;
          end else count <= count - 1'b1;

        // Each trial bit is set on a rising edge, strobed in the low phase and
        // decided on the next rising edge. SA high means the code is too high.
        AGC_SEARCH: begin
          if (sa_out[1]) agc_trim[bit_index] <= 1'b0;
          if (bit_index == 0) begin
            trim <= 8'b10000000;
            bit_index <= 3'd7;
            state <= CHAIN_SEARCH;
          end else begin
            agc_trim[bit_index-1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
          end
        end

        CHAIN_SEARCH: begin
          if (sa_out[0]) trim[bit_index] <= 1'b0;
          if (bit_index == 0) begin
            strobe_enable <= 1'b0;
            state <= ADD_THRESHOLD;
          end else begin
            trim[bit_index-1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
          end
        end

        // The code is applied one cycle ahead of cal_done so the chain has
        // settled before the output gate opens.
        ADD_THRESHOLD: begin
          trim <= trim_sum[8] ? 8'hff : trim_sum[7:0];
          cal <= 1'b0;
          state <= DONE;
        end

        DONE: cal_done <= 1'b1;

        default: state <= IDLE;
      endcase
    end

  assign sa_clk = strobe_enable & ~clk;

endmodule
