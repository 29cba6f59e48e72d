// Reset test of gb_ctrl: with RSTN low every output must be known (0 or 1), whatever CMP and CLK do,
// and it must stay known after RSTN rises. Counts unknown output bits at each check point and prints
// `reset_unknown = N`. Runs on the RTL, or on the synthesised netlist (+define+GATE) with the kit's
// functional cell models.
`timescale 1ns / 1ps
module tb_reset;
  logic CLK = 1'bx, RSTN = 1'bx, CMP = 1'bx;
  wire [4:0] TRIM;
  wire CAL, SKIP;
  integer unknown = 0, checks = 0;

  gb_ctrl dut (.CLK(CLK), .RSTN(RSTN), .CMP(CMP),
`ifdef GATE
               .\TRIM[4] (TRIM[4]), .\TRIM[3] (TRIM[3]), .\TRIM[2] (TRIM[2]), .\TRIM[1] (TRIM[1]), .\TRIM[0] (TRIM[0]),
`else
               .TRIM(TRIM),
`endif
               .CAL(CAL), .SKIP(SKIP));

  task automatic check(input string where);
    integer n;
    n = 0;
    for (int i = 0; i < 5; i++) if (TRIM[i] !== 1'b0 && TRIM[i] !== 1'b1) n++;
    if (CAL !== 1'b0 && CAL !== 1'b1) n++;
    if (SKIP !== 1'b0 && SKIP !== 1'b1) n++;
    if (n) $display("tb_reset: %0d unknown outputs %s (TRIM=%b CAL=%b SKIP=%b)", n, where, TRIM, CAL, SKIP);
    unknown += n;
    checks++;
  endtask

  initial begin
    #10 RSTN = 1'b0;                       // reset with CLK and CMP still unknown
    #20 check("in reset, CLK and CMP unknown");
    CLK = 1'b0;
    repeat (3) begin #250 CLK = 1'b1; #250 CLK = 1'b0; end   // clock running, CMP unknown
    check("in reset, clock running");
    CMP = 1'b0;
    #100 RSTN = 1'b1;
    repeat (4) begin #250 CLK = 1'b1; #250 CLK = 1'b0; check("after reset, CMP low"); end
    CMP = 1'b1;
    repeat (12) begin #250 CLK = 1'b1; #250 CLK = 1'b0; check("after reset, calibrating"); end
    // values after reset, from the specification: mid code, CAL and SKIP low
    RSTN = 1'b0;
    #20;
    if (TRIM !== 5'b10000 || CAL !== 1'b0 || SKIP !== 1'b0) begin
      $display("tb_reset: reset values wrong: TRIM=%b CAL=%b SKIP=%b", TRIM, CAL, SKIP);
      unknown += 1;
    end
    $display("tb_reset: %0d checks", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
