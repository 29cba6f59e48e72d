// gb_ctrl: calibration and pulse-skip control
`timescale 1ns / 1ps
`default_nettype none

module gb_ctrl (
    input  wire       CLK,
    input  wire       RSTN,
    input  wire       CMP,
    output wire [4:0] TRIM,
    output wire       CAL,
    output wire       SKIP
);
  // State codes. Bit 2 is SKIP itself. Every step inside calibration changes one of bits 1:0, so
  // the decoded CAL cannot glitch. The SAR step is the trim's trial bit (its lowest set bit), so
  // one code covers all five decisions. The unused code goes to RUN.
  localparam logic [2:0]
    RUN  = 3'b000, RUNH = 3'b001, SET1 = 3'b101, SAR = 3'b100, SET2 = 3'b110, REGH = 3'b111, REGL = 3'b011;

  logic [1:0] sync;
  logic [2:0] state;
  logic [4:0] trim_q;
  wire ck, gclk;
  wire rst_n = sync[1];

  // SAR registers: clocked in RUN and calibration, gated off once calibrated
  wire sar_on = !(state == SET2 || state == REGH || state == REGL);

  gb_clock u_clock (.CLK(CLK), .GATE(sar_on), .CK(ck), .GCLK(gclk));

  // reset: asserted at once, released on the second registering edge (RSTN is the first D,
  // 1 whenever that flop is out of reset, so no tie cell is needed)
  always_ff @(posedge ck or negedge RSTN)
    if (!RSTN) sync <= 2'b00;
    else       sync <= {sync[0], RSTN};

  // trial bit: the lowest set bit of the trim; the last decision is on bit 0, or on none at all
  // (a trim of 00000 after a flip), so calibration ends within five decisions from any trim
  wire [4:0] below_clear = {~|trim_q[3:0], ~|trim_q[2:0], ~|trim_q[1:0], ~trim_q[0], 1'b1};
  wire [4:0] trial = trim_q & below_clear;
  wire last = trim_q[0] | ~|trim_q[4:1];

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) state <= RUN;
    else case (state)
      RUN:        state <= CMP ? RUNH : RUN;
      RUNH:       state <= CMP ? SET1 : RUN;
      SET1:       state <= SAR;
      SAR:        state <= last ? SET2 : SAR;
      SET2:       state <= REGH;
      REGH, REGL: state <= CMP ? REGH : REGL;
      default:    state <= RUN;
    endcase

  // SAR, MSB first: the trial bit takes the decision and the next bit down becomes the trial;
  // every other state loads mid code
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) trim_q <= 5'b10000;
    else if (state == SAR)
      for (int i = 0; i < 5; i++) trim_q[i] <= trial[i] ? CMP : (trim_q[i] | (i < 4 ? trial[i + 1] : 1'b0));
    else trim_q <= 5'b10000;

  assign TRIM = trim_q;
  assign CAL  = state[2] & !state[1];
  assign SKIP = state[2];
endmodule

// Clock: CLK inverted once, then a buffer to the ungated flops and the clock gate to the SAR
// flops. The buffer and the gate are both two stages from clk_n, so their edges stay close.
module gb_clock (
    input  wire CLK,
    input  wire GATE,
    output wire CK,
    output wire GCLK
);
  wire clk_n;
`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkinv_1 u_inv  (.A(CLK), .Y(clk_n));
  sky130_fd_sc_hd__clkbuf_1 u_buf  (.A(clk_n), .X(CK));
  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(clk_n), .GATE(GATE), .GCLK(GCLK));
`else
  logic enable;
  assign clk_n = ~CLK;
  assign CK = clk_n;
  always_latch if (!clk_n) enable = GATE;
  assign GCLK = clk_n & enable;
`endif
endmodule

`default_nettype wire
