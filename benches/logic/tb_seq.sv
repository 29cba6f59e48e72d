// RTL sequence of gb_ctrl for a list of registering edges (benches/seqcheck.py)
// Each line of +STIM=file is "RSTN CMP" at one falling edge of CLK; after each edge the bench
// prints "edge K STATE CAL SKIP TRIM" in binary.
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
