// Self-checking testbench of gemsa_seq (Icarus Verilog, -g2012)
`timescale 1ns / 1ps

module tb_gemsa_seq;
  localparam int HOLD = 100;  // short hold timer for the test (default 8192)

  logic clk = 1'b0, clk_en = 1'b1;
  logic rst_n, pd = 1'b0, refresh = 1'b0;  // RST_N goes low at 1 ns, as a power-on reset
  logic [9:0] code = 10'd0;
  wire [31:0] sel;
  wire [4:0] sa, sb, so;
  wire sbt, sot, az, ready;

  gemsa_seq #(.HOLD_CYCLES(HOLD)) dut (
      .CLK(clk), .RST_N(rst_n), .PD(pd), .REFRESH(refresh), .CODE(code),
      .SEL(sel), .SA(sa), .SBT(sbt), .SB(sb), .SOT(sot), .SO(so), .AZ(az), .READY(ready)
  );

  // 10 MHz: rising edges at 50, 150, 250 ns ...; clk_en = 0 stops it low.
  always #50 clk = clk_en ? ~clk : 1'b0;

  // Rising-edge count, updated before the design's flops (blocking, active region).
  int cyc = 0;
  always @(posedge clk) cyc = cyc + 1;

  int fails = 0, unknowns = 0, updates = 0;
  wire [50:0] outs = {ready, az, sot, so, sbt, sb, sa, sel};
  // Sampled 0.5 ns after each clock edge and every 5 ns (at x.5 ns, never on an input change):
  // counts update edges (SOT rising) and any X or Z on an output after the reset is applied.
  logic sot_prev = 1'b1;
  always @(posedge clk) begin
    #0.5;
    if (sot === 1'b1 && sot_prev === 1'b0) updates = updates + 1;
    sot_prev = sot;
  end
  initial begin
    #1.5;
    forever begin
      if ($isunknown(outs)) begin
        unknowns = unknowns + 1;
        $display("FAIL %t: unknown output %b", $realtime, outs);
      end
      #5;
    end
  end

  task automatic fail(input string msg);
    fails = fails + 1;
    $display("FAIL %t (edge %0d): %s", $realtime, cyc, msg);
  endtask

  // Expected switch states of one phase; sel_any: SEL need only be one-hot (CODE may be moving).
  task automatic expect_phase(input string tag, input bit e_az, input bit e_so, input bit e_bus,
                              input logic [9:0] c, input bit sel_any, input bit e_ready);
    logic [31:0] e_sel;
    e_sel = 32'd1 << c[9:5];
    if (az !== e_az) fail($sformatf("%s: AZ %b, want %b", tag, az, e_az));
    if (so !== {5{e_so}} || sot !== e_so) fail($sformatf("%s: SO %b SOT %b, want %b", tag, so, sot, e_so));
    if (sbt !== e_bus) fail($sformatf("%s: SBT %b, want %b", tag, sbt, e_bus));
    if (sa !== (e_bus ? c[4:0] : 5'd0) || sb !== (e_bus ? ~c[4:0] : 5'd0))
      fail($sformatf("%s: SA %b SB %b for code %0d", tag, sa, sb, c));
    if (sel_any ? (sel == 0 || (sel & (sel - 1)) != 0) : sel !== e_sel)
      fail($sformatf("%s: SEL %h for code %0d", tag, sel, c));
    if (ready !== e_ready) fail($sformatf("%s: READY %b, want %b", tag, ready, e_ready));
  endtask

  task automatic expect_reset(input string tag);
    if (az !== 1 || so !== 5'h1f || sot !== 1 || sa !== 0 || sb !== 0 || sbt !== 0 || sel !== 0 || ready !== 0)
      fail($sformatf("%s: outputs in reset AZ %b SO %b SOT %b SA %b SB %b SBT %b SEL %h READY %b",
                     tag, az, so, sot, sa, sb, sbt, sel, ready));
  endtask

  task automatic step();  // to just after the next rising edge
    @(posedge clk);
    #1;
  endtask

  // Walk one sequence from just after its first edge (WAKE or DIS outputs showing) to just after
  // the update edge, checking each cycle. The code may still change during WAKE/DIS (sel_any).
  task automatic walk(input string tag, input int n_first, input logic [9:0] c);
    for (int k = 0; k < n_first; k++) begin expect_phase({tag, " WAKE/DIS"}, 1, 1, 0, c, 1, 0); step(); end
    expect_phase({tag, " gap"}, 1, 0, 0, c, 0, 0); step();
    for (int k = 0; k < 15; k++) begin expect_phase({tag, " AZ"}, 1, 0, 1, c, 0, 0); step(); end
    expect_phase({tag, " open AZ"}, 0, 0, 1, c, 0, 0); step();
    expect_phase({tag, " open buses"}, 0, 0, 0, c, 0, 0); step();
    expect_phase({tag, " update"}, 0, 1, 0, c, 0, 0);
  endtask

  // From just after the update edge: READY rises 20 cycles later, then stays up.
  task automatic expect_ready(input string tag, input logic [9:0] c);
    int u;
    u = cyc;
    for (int k = 1; k < 20; k++) begin step(); expect_phase({tag, " hold"}, 0, 1, 0, c, 0, 0); end
    step();
    expect_phase({tag, " ready"}, 0, 1, 0, c, 0, 1);
    if (cyc != u + 20) fail($sformatf("%s: READY at edge %0d, want %0d", tag, cyc, u + 20));
  endtask

  task automatic between();  // 30 ns after a rising edge
    @(posedge clk);
    #30;
  endtask

  int r0, u0;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    // Reset and release, update edge 48 cycles after the synchroniser
    #1 rst_n = 1'b0;
    #0.2 expect_reset("RST_N low, before any clock edge");
    code = 10'd600;
    repeat (3) between();
    expect_reset("RST_N low, clock running");
    rst_n = 1'b1;
    r0 = cyc;  // released between edge r0 and r0+1
    step(); expect_reset("1st edge after release");
    step();  // edge r0+2: synchroniser out, WAKE
    if (sel == 0) fail("SEL still 0 two edges after release");
    walk("wake", 30, 10'd600);
    if (cyc != r0 + 50) fail($sformatf("wake: update edge at %0d edges after release, want 50", cyc - r0));
    expect_ready("wake", 10'd600);

    // Code change in hold, update edge 25 cycles after the first sample
    between();
    code = 10'd517;  // M 16, L 5
    r0 = cyc;
    step(); step();
    expect_phase("code sync", 0, 1, 0, 10'd600, 0, 1);
    step();
    if (cyc != r0 + 3) fail("code change: edge count");
    walk("code", 5, 10'd517);
    if (cyc != r0 + 1 + 25) fail($sformatf("code: update edge %0d after first sample, want 25", cyc - r0 - 1));
    expect_ready("code", 10'd517);

    // Code change skewed across a clock edge, 511 to 512
    code = 10'd511;
    wait (ready === 1'b1);  // the sequence at 511 is done
    @(posedge clk);
    #99.9 code[9] = 1'b1;  // 0.1 ns before the edge: 10'b1111111111 is sampled
    #0.2 code = 10'd512;  // 0.1 ns after it
    repeat (4) begin
      step();
      if (sel !== 32'd1 << 15 && sel !== 32'd1 << 16) fail($sformatf("skewed code: SEL %h", sel));
    end
    walk("skewed code", 4, 10'd512);
    expect_ready("skewed code", 10'd512);

    // PD in hold, reset without a clock edge
    between();
    pd = 1'b1;
    #2 expect_reset("PD high, no edge yet");
    repeat (3) between();
    expect_reset("PD high, clock running");
    // Code written twice during PD, the latest converted
    code = 10'd100;
    between();
    code = 10'd900;
    between();
    pd = 1'b0;
    r0 = cyc;
    u0 = updates;
    step(); step();
    // the code register followed CODE through power-down: the new tap from the first WAKE cycle
    if (sel !== 32'd1 << 5'(10'd900 >> 5)) fail($sformatf("pd wake: SEL %h in the first WAKE cycle", sel));
    walk("pd wake", 30, 10'd900);
    if (cyc != r0 + 50) fail($sformatf("pd wake: update edge %0d after release, want 50", cyc - r0));
    expect_ready("pd wake", 10'd900);
    if (updates != u0 + 1) fail("pd wake: not exactly one sequence");

    // 20 ns PD pulse between two edges, then a code written in WAKE
    between();
    #10 pd = 1'b1;
    #2 expect_reset("20 ns PD pulse");
    #18 pd = 1'b0;
    r0 = cyc;
    u0 = updates;
    #2 expect_reset("after the 20 ns pulse, before an edge");
    step(); step();  // edge r0 + 2: WAKE
    repeat (10) step();
    #20 code = 10'd333;
    repeat (17) step();  // edge r0 + 29: three WAKE cycles left
    walk("pulse wake", 3, 10'd333);
    if (cyc != r0 + 50) fail($sformatf("pulse: update edge %0d after release, want 50", cyc - r0));
    expect_ready("pulse", 10'd333);
    if (updates != u0 + 1) fail("pulse: a code written in WAKE started a second sequence");

    // PD with the clock stopped
    between();
    clk_en = 1'b0;
    #200 pd = 1'b1;
    #5 expect_reset("PD, clock stopped");
    #300 pd = 1'b0;
    #300 expect_reset("PD released, clock still stopped");
    clk_en = 1'b1;
    r0 = cyc;
    step(); step();
    walk("stopped-clock wake", 30, 10'd333);
    if (cyc != r0 + 50) fail($sformatf("stopped clock: update edge %0d, want 50", cyc - r0));
    expect_ready("stopped clock", 10'd333);

    // Code change mid-sequence, taken after the update edge
    between();
    code = 10'd64;
    step(); step(); step();  // DIS starts
    fork
      walk("mid old", 5, 10'd64);
      begin
        repeat (10) between();  // in AZ: frozen, taken after the update edge
        code = 10'd1023;
      end
    join
    expect_phase("mid update", 0, 1, 0, 10'd64, 0, 0);
    step();
    expect_phase("mid new DIS", 1, 1, 0, 10'd1023, 0, 0);
    step();
    walk("mid new", 4, 10'd1023);
    expect_ready("mid new", 10'd1023);

    // REFRESH, one rerun per rising edge
    between();
    u0 = updates;
    refresh = 1'b1;
    r0 = cyc;
    step(); step(); step();
    walk("refresh", 5, 10'd1023);
    if (cyc != r0 + 26) fail($sformatf("refresh: update edge %0d after raise, want 26", cyc - r0));
    expect_ready("refresh", 10'd1023);  // REFRESH still high: no rerun
    refresh = 1'b0;
    repeat (5) step();
    if (updates != u0 + 1) fail("refresh: not exactly one rerun");
    // a REFRESH during a sequence is taken when it ends
    between();
    refresh = 1'b1;
    step(); step(); step();  // sequence started
    between();
    refresh = 1'b0;
    repeat (5) step();
    refresh = 1'b1;  // during DIS/AZ of the first rerun
    repeat (5) step();
    refresh = 1'b0;
    u0 = updates;
    wait (updates == u0 + 2);
    #1;
    expect_ready("refresh queued", 10'd1023);

    // Hold timer, then a REFRESH
    u0 = cyc - 20;  // update edge
    while (cyc < u0 + HOLD - 1) begin
      step();
      if (!ready) begin fail("hold timer: READY fell early"); break; end
    end
    step();
    if (cyc != u0 + HOLD) fail("hold timer: edge count");
    expect_phase("hold timed out", 0, 1, 0, 10'd1023, 0, 0);
    repeat (50) step();
    expect_phase("still held", 0, 1, 0, 10'd1023, 0, 0);
    between();
    refresh = 1'b1;
    step(); step(); step();
    walk("refresh after timeout", 5, 10'd1023);
    expect_ready("refresh after timeout", 10'd1023);
    refresh = 1'b0;

    // RST_N low again
    between();
    rst_n = 1'b0;
    #1 expect_reset("RST_N low in hold");

    $display("unknown_outputs = %0d", unknowns);
    $display("FAILURES = %0d", fails + unknowns);
    $finish;
  end

  initial begin
    #2_000_000 $display("FAIL: bench timeout");
    $display("FAILURES = %0d", fails + unknowns + 1);
    $finish;
  end
endmodule
