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
  // State codes. Bit 3 is SKIP itself. Every step inside calibration changes one of bits 2:0, so
  // the decoded CAL cannot glitch. Unused codes go to RUN.
  localparam logic [3:0]
    RUN  = 4'b0000, RUNH = 4'b0001,
    SET1 = 4'b1001, SAR4 = 4'b1011, SAR3 = 4'b1111, SAR2 = 4'b1110, SAR1 = 4'b1010, SAR0 = 4'b1000,
    SET2 = 4'b1100, REGH = 4'b1101, REGL = 4'b0101;

  logic [2:0] sync;
  logic [3:0] state;
  logic [4:0] trim_q;
  wire ck, gclk;
  wire rst_n = sync[2];

  // SAR registers: clocked in RUN and calibration, gated off once calibrated
  wire sar_on = !(state == SET2 || state == REGH || state == REGL);

  gb_clock u_clock (.CLK(CLK), .GATE(sar_on), .CK(ck), .GCLK(gclk));

  // reset: asserted at once, released on the third registering edge (RSTN is the first D,
  // 1 whenever that flop is out of reset, so no tie cell is needed)
  always_ff @(posedge ck or negedge RSTN)
    if (!RSTN) sync <= 3'b000;
    else       sync <= {sync[1:0], RSTN};

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) state <= RUN;
    else case (state)
      RUN:        state <= CMP ? RUNH : RUN;
      RUNH:       state <= CMP ? SET1 : RUN;
      SET1:       state <= SAR4;
      SAR4:       state <= SAR3;
      SAR3:       state <= SAR2;
      SAR2:       state <= SAR1;
      SAR1:       state <= SAR0;
      SAR0:       state <= SET2;
      SET2:       state <= REGH;
      REGH, REGL: state <= CMP ? REGH : REGL;
      default:    state <= RUN;
    endcase

  // SAR, MSB first: keep the trial bit on a high decision, put up the next one, clear the rest
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) trim_q <= 5'b10000;
    else case (state)
      SAR4:    trim_q <= {CMP, 1'b1, 3'b000};
      SAR3:    trim_q <= {trim_q[4], CMP, 1'b1, 2'b00};
      SAR2:    trim_q <= {trim_q[4:3], CMP, 1'b1, 1'b0};
      SAR1:    trim_q <= {trim_q[4:2], CMP, 1'b1};
      SAR0:    trim_q <= {trim_q[4:1], CMP};
      default: trim_q <= 5'b10000;
    endcase

  assign TRIM = trim_q;
  assign CAL  = state[3] & (!state[2] | state[1]);
  assign SKIP = state[3];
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
