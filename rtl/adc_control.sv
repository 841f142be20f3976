// Sequencer and redundancy correction of the savcyc cyclic ADC.
// A conversion is eight phases of eight clocks. In each phase one MDAC amplifies while the other samples at
// its own OTA's inputs, a comparator pair strobes on the amplifying stage's output at the falling edge inside
// clock 7, and the decision drives the next phase's DAC from the phase's first edge. Every switch changes
// at that edge, and the switch drivers, which close late, keep the break-before-make. Seven 1.5-bit
// decisions and a last sign decision give code = (S + 255) / 2. PD or RST_N puts the macro to sleep at once;
// it wakes through two flops on CLK, waits five phases with both OTAs idle, and then converts without a break.
`timescale 1us / 1ns

module adc_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       rate_in,
    input  logic [1:0] ch,
    input  logic       cmp_a_hi,   // pair on OTA1's output
    input  logic       cmp_a_lo,
    input  logic       cmp_b_hi,   // pair on OTA2's output
    input  logic       cmp_b_lo,   // takes the sign decision in phase 8

    output logic       sleep,
    output logic       rate,

    output logic [3:0] tap,
    output logic       s2d_top,
    output logic       s2d_trk,
    output logic       s2d_xfer,
    output logic       s2d_c4rst,

    output logic       m1_samp,
    output logic       m1_fb,
    output logic       m1_dacp,
    output logic       m1_dacm,
    output logic       m1_dacz,
    output logic       m1_ufb,
    output logic       m1_osh,
    output logic       m1_rst,
    output logic       m1_chg,
    output logic       m1_shr,
    output logic       m1_cmrst,

    output logic       m2_samp,
    output logic       m2_fb,
    output logic       m2_dacp,
    output logic       m2_dacm,
    output logic       m2_dacz,
    output logic       m2_ufb,
    output logic       m2_osh,
    output logic       m2_rst,
    output logic       m2_chg,
    output logic       m2_shr,
    output logic       m2_cmrst,

    output logic       strobe_a,
    output logic       strobe_b,
    output logic       sign,

    output logic [7:0] code,
    output logic       valid
);

  localparam int WAIT_PHASES = 5;

  // sleep register and release
  logic       hold;
  logic [1:0] wake_sync;
  logic       awake;

  assign hold = pd | ~rst_n;

  always_ff @(posedge clk or posedge hold)
    if (hold) wake_sync <= 2'b00;
    else      wake_sync <= {wake_sync[0], 1'b1};

  assign awake = wake_sync[1] & ~hold;
  assign sleep = ~awake;

  // RATE and CH synchronisers. They are reset by RST_N only, never by the sleep register, so they keep
  // tracking the pins through sleep, and the first wait clock reads the pins as they were at the edge that
  // took the release.
  logic [1:0] rate_sync;
  logic [1:0] ch_sync [2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rate_sync  <= 2'b00;
      ch_sync[0] <= 2'd0;
      ch_sync[1] <= 2'd0;
    end else begin
      rate_sync  <= {rate_sync[0], rate_in};
      ch_sync[0] <= ch;
      ch_sync[1] <= ch_sync[0];
    end

  // Slot counter. In the wait, phase counts the wait phases 1..5; wait phase 5 samples like phase 8.
  logic       waiting;
  logic [2:0] phase;          // 0..7 stands for phase 1..8
  logic [2:0] clock;
  logic       next_waiting;
  logic [2:0] next_phase;
  logic [2:0] next_clock;
  logic       boundary;       // last clock of phase 8 or of the wait
  logic       rate_change;

  assign boundary    = clock == 3'd7 && (waiting ? phase == 3'(WAIT_PHASES - 1) : phase == 3'd7);
  assign rate_change = !waiting && boundary && rate_sync[1] != rate;

  always_comb begin
    next_clock   = clock + 3'd1;
    next_phase   = phase;
    next_waiting = waiting;
    if (clock == 3'd7) begin
      next_phase = phase + 3'd1;
      if (waiting && boundary) begin
        next_waiting = 1'b0;
        next_phase   = 3'd0;
      end else if (rate_change) begin
        next_waiting = 1'b1;
        next_phase   = 3'd0;
      end
    end
  end

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      waiting <= 1'b1;
      phase   <= 3'd7;
      clock   <= 3'd7;        // the first clock after release is slot 0 of wait phase 1
    end else begin
      waiting <= next_waiting;
      phase   <= next_phase;
      clock   <= next_clock;
    end

  // Rate and channel registers. The rate follows its synchroniser while asleep and is loaded once more on
  // the first wait clock, which takes up a RATE change made while CLK was stopped. Awake, it moves only at
  // a conversion boundary, and CH is loaded as each tracking interval starts.
  logic [1:0] channel;
  logic       track_start;
  logic       wake_load;

  assign track_start = next_clock == 3'd0 && (next_waiting ? next_phase == 3'd0 : next_phase == 3'd1);
  assign wake_load   = waiting && phase == 3'd7;    // counter still in its sleep state

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                  rate <= 1'b0;
    else if (!awake || wake_load || rate_change) rate <= rate_sync[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           channel <= 2'd0;
    else if (track_start) channel <= ch_sync[1];

  // decisions, read at the edge that ends their strobe's clock 7
  logic signed [1:0] decision [1:7];
  logic signed [1:0] d_now;
  logic              sign_now;
  logic              read_a;
  logic              read_b;

  assign read_a   = !waiting && clock == 3'd7 && !phase[0];   // phases 1, 3, 5, 7 end
  assign read_b   = !waiting && clock == 3'd7 &&  phase[0];   // phases 2, 4, 6, 8 end
  assign d_now    = read_a ? 2'(cmp_a_hi + cmp_a_lo) - 2'sd1 : 2'(cmp_b_hi + cmp_b_lo) - 2'sd1;
  assign sign_now = cmp_b_lo;

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      for (int i = 1; i <= 7; i++) decision[i] <= 2'sd0;
    end else if ((read_a || read_b) && phase != 3'd7) begin
      decision[phase + 1] <= d_now;
    end

  // redundancy correction
  logic signed [9:0] sum;
  logic        [9:0] shifted;

  always_comb begin
    sum = sign_now ? 10'sd1 : -10'sd1;
    for (int i = 1; i <= 7; i++) sum += 10'(decision[i]) <<< (8 - i);
    shifted = 10'(sum + 10'sd255);
  end

  // A conversion counts only if it started from a real sample and no RATE change fell inside it.
  logic converted;

  always_ff @(posedge clk or negedge awake)
    if (!awake)                                   converted <= 1'b0;
    else if (boundary && waiting)                 converted <= 1'b1;
    else if (rate_change)                         converted <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= 8'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (awake && !waiting && boundary && converted && !rate_change) begin
        code  <= shifted[8:1];
        valid <= 1'b1;
      end
    end

  // Switch controls for the slot that starts at this edge, registered so that every output is a flop.
  typedef struct packed {
    logic [3:0] tap;
    logic top, trk, xfer, c4rst;
    logic m1_samp, m1_fb, m1_dacp, m1_dacm, m1_dacz, m1_ufb, m1_rst, m1_cmrst, m1_refresh;
    logic m2_samp, m2_fb, m2_dacp, m2_dacm, m2_dacz, m2_ufb, m2_rst, m2_cmrst, m2_refresh;
    logic sign;
  } slot_t;

  slot_t slot_q;
  slot_t slot_d;

  function automatic slot_t decode(input logic wait_slot, input logic [2:0] ph, input logic [2:0] clk_index,
                                   input logic [1:0] chan, input logic signed [1:0] d);
    slot_t s;
    logic  early;             // clocks 0 to 6, before the sampling stage's top plate opens
    logic  sampling;          // wait phase 5 or phase 8: the S2D samples at OTA1's inputs
    logic  amp1;
    logic  amp2;
    logic  refresh;           // clocks 1 to 4 of an idle phase
    logic  quiet_wait;        // refresh on every clock of the wait, except at the Cc reset and before the sample
    s        = '0;
    early    = clk_index != 3'd7;
    sampling = wait_slot ? ph == 3'(WAIT_PHASES - 1) : ph == 3'd7;
    amp1     = !wait_slot && (ph == 3'd2 || ph == 3'd4 || ph == 3'd6);     // phases 3, 5, 7
    amp2     = !wait_slot && ph[0];                                        // phases 2, 4, 6, 8
    refresh  = clk_index >= 3'd1 && clk_index <= 3'd4;
    quiet_wait = !(sampling && (clk_index == 3'd0 || clk_index >= 3'd5));

    // S2D: tracks from phase 2 to the end of phase 8, transfers in phase 1
    if (wait_slot || ph != 3'd0) begin
      s.tap   = 4'b0001 << chan;
      s.c4rst = 1'b1;
    end
    s.trk  = !sampling && (wait_slot || ph != 3'd0);
    s.top  = sampling || (!wait_slot && ph == 3'd0);
    s.xfer = !wait_slot && ph == 3'd0;

    // MDAC1 on OTA1
    if (wait_slot) begin
      s.m1_rst   = 1'b1;
      s.m1_ufb   = !sampling || early;
      s.m1_cmrst = sampling && clk_index == 3'd0;
    end else if (amp1) begin
      s.m1_fb   = 1'b1;
      s.m1_dacp = d == 2'sd1;
      s.m1_dacm = d == -2'sd1;
      s.m1_dacz = d == 2'sd0;
    end else if (ph != 3'd0) begin
      s.m1_samp = !sampling;
      s.m1_rst  = sampling;
      s.m1_ufb  = early;
    end
    s.m1_refresh = wait_slot ? quiet_wait : !amp1 && ph != 3'd0 && refresh;

    // MDAC2 on OTA2
    if (wait_slot) begin
      s.m2_rst   = 1'b1;
      s.m2_ufb   = 1'b1;
      s.m2_cmrst = sampling && clk_index == 3'd0;
    end else if (amp2) begin
      s.m2_fb   = 1'b1;
      s.m2_dacp = d == 2'sd1;
      s.m2_dacm = d == -2'sd1;
      s.m2_dacz = d == 2'sd0;
    end else begin
      s.m2_samp = 1'b1;
      s.m2_ufb  = early;
    end
    s.m2_refresh = wait_slot ? quiet_wait : !amp2 && refresh;

    // Sign decision: the threshold of pair B's lo comparator sits at VCM through phase 8, and stays there
    // through clock 0 of phase 1, since that comparator is still strobed until the falling edge in it.
    s.sign = !wait_slot && (ph == 3'd7 || (ph == 3'd0 && clk_index == 3'd0));
    return s;
  endfunction

  // An amplify phase takes its DAC at the edge that reads the decision, straight from the comparators,
  // and from the stored decision after that.
  logic signed [1:0] d_for_next;
  logic [1:0]        chan_for_next;

  assign d_for_next    = next_waiting || next_phase == 3'd0 ? 2'sd0
                       : next_clock == 3'd0                 ? d_now
                       :                                      decision[next_phase];
  assign chan_for_next = track_start ? ch_sync[1] : channel;
  assign slot_d        = decode(next_waiting, next_phase, next_clock, chan_for_next, d_for_next);

  always_ff @(posedge clk or negedge awake)
    if (!awake) slot_q <= '0;
    else        slot_q <= slot_d;

  // Half-clock signals from the falling edge: the strobes, the output shorts and the CMFB refresh.
  // chg = P & N and shr = ~P & ~N never overlap, since P and N change on opposite edges. Each output short
  // is the same kind of AND, so it cannot glitch either.
  logic strobe_a_n, strobe_b_n, osh1_n, osh2_n, osh1_p, osh2_p;
  logic p1, n1, p2, n2;

  always_ff @(negedge clk or negedge awake)
    if (!awake) begin
      strobe_a_n <= 1'b0;
      strobe_b_n <= 1'b0;
      osh1_n     <= 1'b0;
      osh2_n     <= 1'b0;
      n1         <= 1'b1;
      n2         <= 1'b1;
    end else begin
      strobe_a_n <= !waiting && clock == 3'd7 && !phase[0];
      strobe_b_n <= !waiting && clock == 3'd7 &&  phase[0];
      osh1_n     <= clock == 3'd7 && (waiting ? phase == 3'(WAIT_PHASES - 1) : phase[0]);
      osh2_n     <= clock == 3'd7 && !waiting && !phase[0];
      n1         <= p1;
      n2         <= p2;
    end

  // Before an amplify phase the OTA's output is shorted from the falling edge in clock 7, once its early
  // switch has opened, until the edge that closes its feedback, so it never runs open loop into a rail.
  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      osh1_p <= 1'b0;
      osh2_p <= 1'b0;
      p1     <= 1'b1;
      p2     <= 1'b1;
    end else begin
      osh1_p <= next_clock == 3'd7 && (next_waiting ? next_phase == 3'(WAIT_PHASES - 1) : next_phase[0]);
      osh2_p <= next_clock == 3'd7 && !next_waiting && !next_phase[0];
      p1     <= slot_d.m1_refresh ? !p1 : 1'b1;
      p2     <= slot_d.m2_refresh ? !p2 : 1'b1;
    end

  // outputs, parked while asleep
  assign tap       = slot_q.tap & {4{awake}};
  assign s2d_top   = slot_q.top & awake;
  assign s2d_trk   = slot_q.trk & awake;
  assign s2d_xfer  = slot_q.xfer & awake;
  assign s2d_c4rst = slot_q.c4rst & awake;

  assign m1_samp  = slot_q.m1_samp & awake;
  assign m1_fb    = slot_q.m1_fb & awake;
  assign m1_dacp  = slot_q.m1_dacp & awake;
  assign m1_dacm  = slot_q.m1_dacm & awake;
  assign m1_dacz  = slot_q.m1_dacz & awake;
  assign m1_ufb   = slot_q.m1_ufb & awake;
  assign m1_rst   = slot_q.m1_rst & awake;
  assign m1_cmrst = slot_q.m1_cmrst & awake;
  assign m1_osh   = osh1_n & osh1_p & awake;
  assign m1_chg   = p1 & n1 & awake;
  assign m1_shr   = ~p1 & ~n1 & awake;

  assign m2_samp  = slot_q.m2_samp & awake;
  assign m2_fb    = slot_q.m2_fb & awake;
  assign m2_dacp  = slot_q.m2_dacp & awake;
  assign m2_dacm  = slot_q.m2_dacm & awake;
  assign m2_dacz  = slot_q.m2_dacz & awake;
  assign m2_ufb   = slot_q.m2_ufb & awake;
  assign m2_rst   = slot_q.m2_rst & awake;
  assign m2_cmrst = slot_q.m2_cmrst & awake;
  assign m2_osh   = osh2_n & osh2_p & awake;
  assign m2_chg   = p2 & n2 & awake;
  assign m2_shr   = ~p2 & ~n2 & awake;

  assign strobe_a = strobe_a_n & awake;
  assign strobe_b = strobe_b_n & awake;
  assign sign     = slot_q.sign & awake;

endmodule
