// gemsa_seq: the GEMSA sequencer. From the 10 MHz clock it runs the discharge, auto-zero and update
// phases of the LSB capacitor array after each code change or REFRESH edge, and the wake-up after
// power-down or reset, then raises READY. Every output is a decode of one state register, and the
// whole-cycle phases give break-before-make between the AZ, bus and output switches. PD or RST_N
// resets it at once, without a clock, with AZ and every output switch closed so that nothing floats.

module gemsa_seq #(
    parameter int HOLD_CYCLES = 8192  // READY times out after this many hold cycles (819.2 us)
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        REFRESH,
    input  logic [ 9:0] CODE,
    output logic [31:0] SEL,
    output logic [ 4:0] SA,
    output logic        SBT,
    output logic [ 4:0] SB,
    output logic        SOT,
    output logic [ 4:0] SO,
    output logic        AZ,
    output logic        READY
);

  // Phase lengths in cycles
  localparam int N_WAKE = 30;
  localparam int N_DIS = 5;
  localparam int N_AZ = 15;
  localparam int N_READY = 20;  // update edge to READY

  // One counter for the phases and the hold timer
  localparam int CMAX = (HOLD_CYCLES > N_WAKE) ? HOLD_CYCLES : N_WAKE;
  localparam int CW = $clog2(CMAX + 1);

  typedef enum logic [2:0] {
    S_WAKE     = 3'd0,
    S_DIS      = 3'd1,
    S_GAP      = 3'd2,
    S_AZ       = 3'd3,
    S_OPEN_AZ  = 3'd4,
    S_OPEN_BUS = 3'd5,
    S_HOLD     = 3'd6
  } state_t;

  state_t state, state_d;
  logic [CW-1:0] cnt, cnt_d;
  logic ref_pend;  // a REFRESH edge not yet served

  // Reset, asynchronous assert and synchronous release
  logic arst;  // PD or RST_N low: the sequencer's reset request, acts without a clock
  logic rst_q1, rst_n;
  assign arst = PD | ~RST_N;

  always_ff @(posedge CLK or posedge arst) begin
    if (arst) begin
      rst_q1 <= 1'b0;
      rst_n  <= 1'b0;
    end else begin
      rst_q1 <= 1'b1;
      rst_n  <= rst_q1;
    end
  end

  // CODE and REFRESH synchronisers. RST_N alone resets them, so a code written in power-down is kept.
  logic [9:0] code_s1, code_s2, code_q;
  logic ref_s1, ref_s2, ref_s3;
  logic code_agree, code_frozen, code_new;

  assign code_agree = (code_s1 == code_s2);  // two successive samples agree: a clean word
  assign code_frozen = (state == S_AZ) || (state == S_OPEN_AZ) || (state == S_OPEN_BUS);
  // A new value is taken only while not frozen; in HOLD it also starts a sequence.
  assign code_new = code_agree && !code_frozen && (code_s2 != code_q);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      code_s1 <= '0;
      code_s2 <= '0;
      code_q  <= '0;
      ref_s1  <= 1'b0;
      ref_s2  <= 1'b0;
      ref_s3  <= 1'b0;
    end else begin
      code_s1 <= CODE;
      code_s2 <= code_s1;
      if (code_new) code_q <= code_s2;
      ref_s1 <= REFRESH;
      ref_s2 <= ref_s1;
      ref_s3 <= ref_s2;  // last synchronised value, for the rising edge
    end
  end

  // Phase state machine
  logic ref_rise, start, last;

  assign ref_rise = ref_s2 & ~ref_s3;
  // In HOLD a new code or a pending REFRESH starts a sequence at the next edge.
  assign start = (state == S_HOLD) && (code_new || ref_pend || ref_rise);

  always_comb begin
    case (state)
      S_WAKE:  last = (cnt == CW'(N_WAKE - 1));
      S_DIS:   last = (cnt == CW'(N_DIS - 1));
      S_AZ:    last = (cnt == CW'(N_AZ - 1));
      default: last = 1'b1;  // GAP, OPEN_AZ, OPEN_BUS: one cycle; HOLD leaves on start
    endcase
  end

  always_comb begin
    state_d = state;
    cnt_d   = cnt + CW'(1);
    case (state)
      S_WAKE:     if (last) state_d = S_GAP;
      S_DIS:      if (last) state_d = S_GAP;
      S_GAP:      state_d = S_AZ;
      S_AZ:       if (last) state_d = S_OPEN_AZ;
      S_OPEN_AZ:  state_d = S_OPEN_BUS;
      S_OPEN_BUS: state_d = S_HOLD;
      S_HOLD: begin
        if (start) state_d = S_DIS;
        else if (cnt == CW'(HOLD_CYCLES)) cnt_d = cnt;  // hold timer saturates
      end
      default:    state_d = S_WAKE;
    endcase
    if (state_d != state) cnt_d = '0;
  end

  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_WAKE;  // WAKE runs from the first cycle after release
      cnt      <= '0;
      ref_pend <= 1'b0;
    end else begin
      state <= state_d;
      cnt   <= cnt_d;
      if (start) ref_pend <= 1'b0;  // the sequence starting now serves it
      else if (ref_rise) ref_pend <= 1'b1;
    end
  end

  // Outputs, 1 = switch closed
  logic plates_on_out, az_closed, buses_on;
  assign plates_on_out = (state == S_WAKE) || (state == S_DIS) || (state == S_HOLD);
  assign az_closed = (state == S_WAKE) || (state == S_DIS) || (state == S_GAP) || (state == S_AZ);
  assign buses_on = (state == S_AZ) || (state == S_OPEN_AZ);

  always_comb begin
    SEL = '0;
    if (rst_n) SEL[code_q[9:5]] = 1'b1;  // taps open in reset; one tap pair otherwise
  end

  assign SA = buses_on ? code_q[4:0] : 5'b0;  // bit 1: plate to Bus A (upper tap)
  assign SB = buses_on ? ~code_q[4:0] : 5'b0;  // bit 0: plate to Bus B (lower tap)
  assign SBT = buses_on;  // the termination unit always on Bus B, never on Bus A
  assign SO = plates_on_out ? 5'b11111 : 5'b0;
  assign SOT = plates_on_out;
  assign AZ = az_closed;  // state resets to WAKE, so AZ and SO are closed in reset
  // READY does not rise on a cycle that already starts a new sequence.
  assign READY = (state == S_HOLD) && (cnt >= CW'(N_READY)) && (cnt < CW'(HOLD_CYCLES)) &&
      !(start && (cnt == CW'(N_READY)));

endmodule
