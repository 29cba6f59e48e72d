// RTL sequence of gb_ctrl for benches/seqcheck.py
`timescale 1ns / 1ps
module tb_seq;
  logic CLK = 1'b1, RSTN = 1'b0, CMP = 1'b0;
  wire [4:0] TRIM;
  wire CAL, SKIP;
  integer file, k, rstn_k, cmp_k;
  string name;

  gb_ctrl dut (.CLK(CLK), .RSTN(RSTN), .CMP(CMP), .TRIM(TRIM), .CAL(CAL), .SKIP(SKIP));

  initial begin
    if (!$value$plusargs("STIM=%s", name)) $fatal(1, "tb_seq: no +STIM=file");
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "tb_seq: cannot read %s", name);
    // one line "RSTN CMP" for each falling edge of CLK; print the state after it
    k = 0;
    while ($fscanf(file, "%d %d\n", rstn_k, cmp_k) == 2) begin
      k++;
      #100 RSTN = rstn_k[0];
      CMP = cmp_k[0];
      #100 CLK = 1'b0;
      #100 $display("edge %0d %b %b %b %b", k, dut.state, CAL, SKIP, TRIM);
      CLK = 1'b1;
    end
    $display("edges = %0d", k);
    $finish;
  end
endmodule
