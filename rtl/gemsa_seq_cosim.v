// gemsa_seq_cosim: gemsa_seq on one input and two output vectors for ngspice's d_cosim

// Each output vector has at most 32 bits, since ngspice 45's Verilator shim misreads bit 32 and up.
// The two are one vector dout[50:0] = {dout_hi, dout_lo}, and rtl/seq.mk checks their order.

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
