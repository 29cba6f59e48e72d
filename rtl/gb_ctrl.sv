// gb_ctrl: calibration and pulse-skip control of gemboost (the gb_logic cell).
//
// Runs from the rail (VDD) at the comparator clock CLK (gb_lvl's CKR). The comparator strobes on
// CLK rising; this logic registers its decision CMP on CLK falling, so every register here is
// clocked by clk_n = ~CLK. Reset RSTN is asynchronous, active low, and comes from gb_rstup.
//
// RUN   TRIM = 10000 (mid code), CAL = 0, SKIP = 0: the pump free-runs until the first trip,
//       two successive high decisions (TAP above VREF).
// SET1  CAL = 1 (comparator inputs shorted to VREF), SKIP = 1 (pump held): one settle period.
// SAR   five decisions, MSB first: a trial bit is kept when CMP = 1 (the threshold is still
//       below zero, and a higher code raises it); the next lower bit is then tried.
// SET2  CAL = 0, SKIP = 1: one settle period while the comparator input returns to TAP.
// REG   SKIP = CMP each period: a high decision holds the next pump cycle (pulse skipping).
//
// The SAR registers (TRIM, bit index) are clocked through a clock gate that is open only in SAR,
// so after calibration only the state and skip registers toggle.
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
  localparam logic [2:0] RUN = 3'd0, SET1 = 3'd1, SAR = 3'd2, SET2 = 3'd3, REG = 3'd4;

  logic [2:0] state;
  logic       prev_hi;   // first-trip filter: last decision in RUN was high
  logic       cal_q;
  logic       skip_q;
  logic [4:0] trim_q;
  logic [2:0] bit_q;     // SAR bit under trial, 4 down to 0

  wire clk_n = ~CLK;

  // ---- control registers: always clocked ----------------------------------------------------
  always_ff @(posedge clk_n or negedge RSTN) begin
    if (!RSTN) begin
      state   <= RUN;
      prev_hi <= 1'b0;
      cal_q   <= 1'b0;
      skip_q  <= 1'b0;
    end else begin
      case (state)
        RUN: begin
          prev_hi <= CMP;
          if (CMP && prev_hi) begin
            state  <= SET1;
            cal_q  <= 1'b1;
            skip_q <= 1'b1;
          end
        end
        SET1: state <= SAR;
        SAR: if (bit_q == 3'd0) begin
          state <= SET2;
          cal_q <= 1'b0;
        end
        SET2: state <= REG;
        REG:  skip_q <= CMP;
        default: begin  // unused codes return to a safe held state and recalibrate
          state  <= RUN;
          cal_q  <= 1'b0;
          skip_q <= 1'b1;
        end
      endcase
    end
  end

  // ---- SAR registers: clock-gated, open only in SAR --------------------------------------------
  wire sar_en = (state == SAR);
  wire gclk;
  gb_icg u_icg (.CLK(clk_n), .GATE(sar_en), .GCLK(gclk));

  always_ff @(posedge gclk or negedge RSTN) begin
    if (!RSTN) begin
      trim_q <= 5'b10000;
      bit_q  <= 3'd4;
    end else begin
      // decide the bit under trial, then put up the next one
      if (!CMP) trim_q[bit_q] <= 1'b0;
      if (bit_q != 3'd0) begin
        trim_q[bit_q-3'd1] <= 1'b1;
        bit_q              <= bit_q - 3'd1;
      end
    end
  end

  assign TRIM = trim_q;
  assign CAL  = cal_q;
  assign SKIP = skip_q;
endmodule

// Integrated clock gate: the kit's latch-based gate in synthesis, its behaviour otherwise.
module gb_icg (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  logic en_l;
  always_latch if (!CLK) en_l = GATE;
  assign GCLK = CLK & en_l;
`endif
endmodule

`default_nettype wire
