// net clk written by wirereduce (wirereduce.netv.write_verilog): the driver and 4 sinks
module top (CLK, ENA, SE, D, SI);
  input CLK;
  input ENA;
  input SE;
  input D;
  input SI;
  wire clk;

  ICGx2_ASAP7_75t_SL drv (.CLK(CLK), .ENA(ENA), .SE(SE), .GCLK(clk));
  DFFHQNx1_ASAP7_75t_R s0 (.CLK(clk), .D(D), .QN());
  DHLx1_ASAP7_75t_L s1 (.CLK(clk), .D(D), .Q());
  DLLx1_ASAP7_75t_R s2 (.CLK(clk), .D(D), .Q());
  SDFHx1_ASAP7_75t_R s3 (.CLK(clk), .D(D), .SE(SE), .SI(SI), .QN());
endmodule
