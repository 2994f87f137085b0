// gemsa_seq_cosim: gemsa_seq packed into one input and two output vectors for ngspice's d_cosim
// (Verilator, built by vlnggen into gemsa_seq_cosim.so). vlnggen takes the ports in the order of
// the model header that Verilator writes, sorted by width class (8-bit and narrower ports first),
// in declared order within a class: scalar ports would be reordered, these vectors are not.
//
// Why two output vectors: ngspice 45's verilator_shim.cpp reads output bit i as (1 << i) on an
// int, so in a port wider than 32 bits bits 31 and up come out wrong (bit 32 reads bit 0, bit 31
// reads any of bits 31-63). Measured: a 51-bit output probe put bit 32 on node 18 and 0, bit 33
// on 1. Each output vector is therefore at most 32 bits; both are 32-bit class ports (IData) and
// keep their declared order, dout_hi then dout_lo, so together they read as one vector
// dout[50:0] = {dout_hi, dout_lo}. rtl/seq.mk checks that order in the generated outputs.h.
//
//   din[0] = CLK, din[1] = RST_N, din[2] = PD, din[3] = REFRESH, din[13:4] = CODE[9:0]
//   dout[31:0] = SEL, dout[36:32] = SA[4:0], dout[41:37] = SB[4:0], dout[42] = SBT,
//   dout[47:43] = SO[4:0], dout[48] = SOT, dout[49] = AZ, dout[50] = READY
//
// Bit order of an `a` instance (measured with a probe in ngspice 45): the FIRST node of a
// bracketed list is the vector's MSB, for inputs and outputs alike. The level above writes:
//   Aseq [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 refresh pd rst_n clk]
//   + [ready az sot so4 so3 so2 so1 so0 sbt sb4 sb3 sb2 sb1 sb0 sa4 sa3 sa2 sa1 sa0
//   +  sel31 sel30 ... sel1 sel0] seq
// i.e. din13 ... din0, then dout50 ... dout0.

module gemsa_seq_cosim #(
    parameter int HOLD_CYCLES = 8192  // passed to gemsa_seq; set with -GHOLD_CYCLES=N if needed
) (
    input  [13:0] din,
    output [18:0] dout_hi,  // dout[50:32]
    output [31:0] dout_lo   // dout[31:0] = SEL
);

  wire [31:0] sel;
  wire [4:0] sa, sb, so;
  wire sbt, sot, az, ready;

  gemsa_seq #(
      .HOLD_CYCLES(HOLD_CYCLES)
  ) u_seq (
      .CLK    (din[0]),
      .RST_N  (din[1]),
      .PD     (din[2]),
      .REFRESH(din[3]),
      .CODE   (din[13:4]),
      .SEL    (sel),
      .SA     (sa),
      .SBT    (sbt),
      .SB     (sb),
      .SOT    (sot),
      .SO     (so),
      .AZ     (az),
      .READY  (ready)
  );

  assign dout_lo = sel;
  assign dout_hi = {ready, az, sot, so, sbt, sb, sa};  // dout[50] ... dout[32]

endmodule
