// Self-checking testbench of adc_control around the real-number model
`timescale 1ns / 1ps

module adc_control_tb;

  localparam real LSB = 0.6 / 256;
  localparam real PERIOD_4K = 3906.25;       // CLK = 64 x 4 kS/s
  localparam real PERIOD_400 = 39062.5;
  localparam int  CONVERSION = 64;
  localparam int  WAIT = 40;
  // posedges from a release to the first VALID: two release flops, the wait and one conversion
  localparam int  WAKE_EDGES = 2 + WAIT + CONVERSION + 1;

  // macro pins
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       rate_in = 1'b1;
  logic [1:0] ch = 2'd0;
  real        ain0 = 0.30, ain1 = 0.30 + 77.5 * LSB, ain2 = 0.30 + 180.5 * LSB, ain3 = 0.90;

  // between logic and model
  logic       cmp_a_hi, cmp_a_lo, cmp_b_hi, cmp_b_lo;
  logic       sleep, rate;
  logic [3:0] tap;
  logic       s2d_top, s2d_trk, s2d_xfer, s2d_c4rst;
  logic       m1_samp, m1_fb, m1_dacp, m1_dacm, m1_dacz, m1_ufb, m1_osh, m1_rst, m1_chg, m1_shr, m1_cmrst;
  logic       m2_samp, m2_fb, m2_dacp, m2_dacm, m2_dacz, m2_ufb, m2_osh, m2_rst, m2_chg, m2_shr, m2_cmrst;
  logic       strobe_a, strobe_b, sign;
  logic [7:0] code;
  logic       valid;

`ifdef GATES
  `GATES dut (.*);
`else
  adc_control dut (.*);
`endif

  savcyc_model model (.*);

  // Clock with a period that can change between edges, and a stop. The edge count and its time are
  // updated before the rising edge, so that every process woken by the edge sees them.
  real period = PERIOD_4K;
  bit  clk_run = 1'b1;
  localparam int MAX_EDGES = 200000;
  int  edges = 0;
  real edge_time [0:MAX_EDGES];

  initial forever begin
    wait (clk_run);
    #(period / 2);
    if (clk_run) begin
      if (!clk) begin
        if (edges == MAX_EDGES) begin
          $display("FAIL clock: more than %0d CLK edges", MAX_EDGES);
          $finish;
        end
        edges++;
        edge_time[edges] = $realtime;
      end
      clk = ~clk;
    end
  end

  // failure count, per case
  string current = "startup";
  int    failures = 0;
  int    cases = 0;
  int    case_failures [0:99];
  string case_names [0:99];

  task automatic begin_case(input string name);
    cases++;
    current = name;
    case_names[cases] = name;
    case_failures[cases] = 0;
  endtask

  function automatic void fail(input string message);
    failures++;
    case_failures[cases]++;
    $display("FAIL %s at %0.3f us: %s", current, $realtime / 1000.0, message);
  endfunction

  function automatic int ideal_code(input real vin);
    real steps;
    steps = $floor((vin - 0.3) / LSB);
    if (steps < 0) return 0;
    if (steps > 255) return 255;
    return int'(steps);
  endfunction

  function automatic real tap_voltage(input int channel);
    case (channel)
      0: return ain0;
      1: return ain1;
      2: return ain2;
      default: return ain3;
    endcase
  endfunction

  // What the S2D holds: the tracked tap, kept when the tap switch opens.
  real held_v = 0.0;
  int  held_ch = -1;

  always @* case (tap)
    4'b0001: begin held_v = ain0; held_ch = 0; end
    4'b0010: begin held_v = ain1; held_ch = 1; end
    4'b0100: begin held_v = ain2; held_ch = 2; end
    4'b1000: begin held_v = ain3; held_ch = 3; end
    default: ;
  endcase

  // Samples are filed under the posedge that opened the tap switch, and a VALID under its own posedge,
  // so the code of the VALID at edge n belongs to the sample filed at n - 64.
  real        sample_v [0:MAX_EDGES];
  int         sample_ch [0:MAX_EDGES];
  bit         sampled [0:MAX_EDGES];
  logic [3:0] tap_before = '0;
  int         valid_count = 0;
  int         last_valid = -1000;
  int         last_valid_ch = -1;
  int         last_valid_code = -1;
  int         rate_edge = -1000;
  logic       rate_before = 1'b0;
  real        rate_pin_time = -1.0e12;

  always @(rate_in) rate_pin_time = $realtime;

  real released_at = 0.0;

  always @(negedge pd or posedge rst_n) released_at = $realtime;

  always @(negedge clk) begin
    if (tap !== 4'b0000 && tap !== 4'b0001 && tap !== 4'b0010 && tap !== 4'b0100 && tap !== 4'b1000)
      fail($sformatf("tap %b is not one-hot", tap));
    if (tap === 4'b0000 && tap_before !== 4'b0000) begin
      sample_v[edges]  = held_v;
      sample_ch[edges] = held_ch;
      sampled[edges]   = 1'b1;
    end
    tap_before = tap;

    if (rate !== rate_before) rate_edge = edges;
    rate_before = rate;

    // Count the VALID only once it is judged: Icarus may switch to a waiting task inside the call.
    if (valid === 1'b1) begin
      check_valid(edges);
      last_valid = edges;
      valid_count++;
    end else if (valid !== 1'b0) begin
      fail("VALID unknown");
    end
  end

  task automatic check_valid(input int n);
    int wanted;
    last_valid_ch = -1;
    last_valid_code = code;
    if (n < CONVERSION || !sampled[n - CONVERSION]) begin
      fail($sformatf("VALID at edge %0d with no sample %0d edges earlier", n, CONVERSION));
      return;
    end
    last_valid_ch = sample_ch[n - CONVERSION];
    wanted = ideal_code(sample_v[n - CONVERSION]);
    if (code !== 8'(wanted))
      fail($sformatf("code %0d for %0.6f V on AIN%0d, expected %0d", code, sample_v[n - CONVERSION],
                     last_valid_ch, wanted));
    if (n - rate_edge < WAIT + CONVERSION)
      fail($sformatf("VALID %0d edges after the rate output changed", n - rate_edge));
    if (rate_pin_time > edge_time[n - CONVERSION] && rate_pin_time < edge_time[n - 3])
      fail("VALID for a conversion that spans a RATE change");
    if (sleep !== 1'b0) fail("VALID while asleep");
  endtask

  // helpers
  task automatic edges_wait(input int count);
    repeat (count) @(posedge clk);
  endtask

  // the next VALID within a limit of posedges, as its edge index, or -1
  task automatic next_valid(input int limit, output int n);
    int seen;
    seen = valid_count;
    n = -1;
    repeat (limit) begin
      @(negedge clk);
      if (valid_count != seen) begin
        n = last_valid;
        return;
      end
    end
  endtask

  task automatic mid_clock;
    @(posedge clk);
    #(period / 4);
  endtask

  task automatic settle_converting;
    int n;
    next_valid(3 * (WAIT + CONVERSION), n);
    if (n < 0) fail("no VALID while converting");
  endtask

  // One wake-up, judged from the release: first VALID edge, its channel and code, the rate output.
  task automatic check_wake(input int released, input int expect_edges, input int expect_ch,
                            input logic expect_rate);
    int n;
    next_valid(expect_edges + CONVERSION, n);
    if (n < 0) begin
      fail("no VALID after wake-up");
      return;
    end
    $display("note %s: first VALID %0d edges and %0.1f us after the release", current, n - released,
             (edge_time[n] - released_at) / 1000.0);
    if (n - released != expect_edges)
      fail($sformatf("first VALID %0d edges after release, expected %0d", n - released, expect_edges));
    if (last_valid_ch != expect_ch)
      fail($sformatf("first code from AIN%0d, expected AIN%0d", last_valid_ch, expect_ch));
    if (rate !== expect_rate) fail($sformatf("rate output %b at the first VALID, expected %b", rate, expect_rate));
  endtask

  // PD pulse of a width in ns. Sleep must rise inside it and hold after it.
  task automatic pd_pulse(input real width);
    pd = 1'b1;
    #(width / 2);
    if (sleep !== 1'b1) fail($sformatf("sleep %b inside a %0.0f ns PD pulse", sleep, width));
    #(width / 2);
    pd = 1'b0;
    #0.2;
    if (sleep !== 1'b1) fail("sleep fell with the end of the PD pulse");
  endtask

  // one PD pulse inside a conversion, placed against a CLK edge
  task automatic pd_pulse_case(input string name, input real width, input real offset, input bit falling);
    int released;
    begin_case(name);
    settle_converting();
    edges_wait(20);
    if (falling) @(negedge clk);
    else @(posedge clk);
    // offset from the next edge: negative places the rise that far before it, positive the fall after it
    #(period - (offset < 0 ? -offset : width - offset));
    pd_pulse(width);
    released = edges;
    @(posedge clk);
    #1;
    if (sleep !== 1'b1) fail("awake one edge after the PD pulse");
    check_wake(released, WAKE_EDGES, ch, rate_in);
  endtask

  // RATE and CLK changed mid-phase in one conversion, whose boundary then reruns the wait
  task automatic rate_clock_case(input string name, input bit rate_first, input logic new_rate);
    int v0, n;
    begin_case(name);
    settle_converting();
    v0 = last_valid;
    edges_wait(20);
    #(period / 2);
    if (rate_first) rate_in = new_rate;
    else period = new_rate ? PERIOD_4K : PERIOD_400;
    wait (edges == v0 + 36);
    #(period / 2);
    if (rate_first) period = new_rate ? PERIOD_4K : PERIOD_400;
    else rate_in = new_rate;
    next_valid(3 * (WAIT + CONVERSION), n);
    if (rate_edge != v0 + CONVERSION)
      fail($sformatf("rate output changed %0d edges after the last VALID, expected %0d", rate_edge - v0,
                     CONVERSION));
    if (rate !== new_rate) fail("rate output did not follow RATE");
    if (n - v0 != 2 * CONVERSION + WAIT)
      fail($sformatf("next VALID %0d edges after the last one, expected %0d", n - v0, 2 * CONVERSION + WAIT));
  endtask

  // RATE toggled 1.5 clocks before a boundary, which its synchroniser has not yet passed. The conversion
  // ending there ran at one bias and keeps its VALID, and the next boundary takes the change.
  task automatic rate_before_boundary_case(input string name);
    int v0, n;
    begin_case(name);
    settle_converting();
    v0 = last_valid;
    wait (edges == v0 + CONVERSION - 2);
    #(period / 2);
    rate_in = !rate_in;
    next_valid(2 * CONVERSION, n);
    if (n != v0 + CONVERSION) fail($sformatf("VALID %0d edges after the last one, expected %0d", n - v0, CONVERSION));
    next_valid(3 * (WAIT + CONVERSION), n);
    if (rate_edge != v0 + 2 * CONVERSION)
      fail($sformatf("rate output changed %0d edges after the last VALID, expected %0d", rate_edge - v0,
                     2 * CONVERSION));
    if (rate !== rate_in) fail("rate output did not follow RATE");
    if (n - v0 != 3 * CONVERSION + WAIT)
      fail($sformatf("next VALID %0d edges after the last one, expected %0d", n - v0, 3 * CONVERSION + WAIT));
    period = rate_in ? PERIOD_4K : PERIOD_400;
  endtask

  // codes of the four taps at one rate
  task automatic codes_case(input string name, input real level0, level1, level2, level3);
    int n;
    begin_case(name);
    ain0 = level0;
    ain1 = level1;
    ain2 = level2;
    ain3 = level3;
    for (int channel = 0; channel < 4; channel++) begin
      settle_converting();
      ch = 2'(channel);
      next_valid(2 * CONVERSION, n);
      next_valid(2 * CONVERSION, n);
      if (n < 0) fail("no VALID");
      else if (last_valid_ch != channel) fail($sformatf("code from AIN%0d with CH = %0d", last_valid_ch, channel));
      else if (last_valid_code != ideal_code(tap_voltage(channel)))
        fail($sformatf("AIN%0d at %0.6f V read %0d", channel, tap_voltage(channel), last_valid_code));
    end
  endtask

  task automatic set_rate(input logic value);
    int n;
    if (rate === value) return;
    settle_converting();
    period = value ? PERIOD_4K : PERIOD_400;
    rate_in = value;
    next_valid(3 * (WAIT + CONVERSION), n);
    if (rate !== value) fail("rate output did not follow RATE");
  endtask

  // RATE toggled at a time in ns from the release of PD, which comes at an offset after a posedge. A toggle
  // that the first wait clock cannot see counts as a change while awake.
  task automatic rate_at_wake_case(input string name, input real release_offset, input real toggle,
                                   input bit rerun);
    int released, v0, n;
    logic new_rate;
    begin_case(name);
    settle_converting();
    new_rate = !rate_in;
    mid_clock();
    pd = 1'b1;
    edges_wait(5);
    if (toggle < 0) begin
      #(release_offset + toggle);
      rate_in = new_rate;
      #(-toggle);
      pd = 1'b0;
      released = edges;
    end else begin
      #(release_offset);
      pd = 1'b0;
      released = edges;
      #(toggle);
      rate_in = new_rate;
    end
    if (!rerun) begin
      check_wake(released, WAKE_EDGES, ch, new_rate);
      if (rate_edge > released + 3)
        fail($sformatf("rate output changed %0d edges after release, at most 3", rate_edge - released));
    end else begin
      next_valid(WAKE_EDGES + 2 * CONVERSION + WAIT, n);
      if (n - released != WAKE_EDGES + CONVERSION + WAIT)
        fail($sformatf("first VALID %0d edges after release, expected %0d for a rerun", n - released,
                       WAKE_EDGES + CONVERSION + WAIT));
      if (rate_edge != released + WAKE_EDGES)
        fail($sformatf("rate output changed %0d edges after release, expected %0d", rate_edge - released,
                       WAKE_EDGES));
      if (rate !== new_rate) fail("rate output did not follow RATE");
    end
    period = rate_in ? PERIOD_4K : PERIOD_400;
  endtask

  initial begin
    int  released, n, v0;
    logic old_rate;


    // reset, then wake-up on AIN0
    begin_case("reset_wake");
    #(period * 3.3);
    if (sleep !== 1'b1) fail("awake in reset");
    if (valid !== 1'b0 || code !== 8'd0) fail("VALID or CODE not cleared in reset");
    rst_n = 1'b1;
    released = edges;
    check_wake(released, WAKE_EDGES, 0, 1'b1);

    // codes on every tap at both rates
    for (int rate_level = 1; rate_level >= 0; rate_level--) begin
      set_rate(1'(rate_level));
      codes_case(rate_level ? "codes_4k_ends" : "codes_400_ends", 0.30, 0.90, 0.60 + 0.5 * LSB, 0.30 + 37.15 * LSB);
      codes_case(rate_level ? "codes_4k_low_high" : "codes_400_low_high",
                 0.30 + 0.85 * LSB, 0.30 + 254.15 * LSB, 0.30 + 127.85 * LSB, 0.30 + 128.15 * LSB);
      codes_case(rate_level ? "codes_4k_mixed" : "codes_400_mixed",
                 0.30 + 200.5 * LSB, 0.30 + 63.85 * LSB, 0.30 + 191.15 * LSB, 0.30 + 255.85 * LSB);
    end
    set_rate(1'b1);

    // correction over the whole span, one level a conversion on AIN1
    begin_case("sweep_4k");
    ch = 2'd1;
    settle_converting();
    settle_converting();
    for (int k = 0; k < 256; k++) begin
      for (int part = 0; part < 3; part++) begin
        if (part != 1 && k % 5 != 0) continue;
        @(posedge valid);
        #1;
        ain1 = 0.30 + (k + (part == 0 ? 0.15 : part == 1 ? 0.5 : 0.85)) * LSB;
      end
    end
    settle_converting();
    settle_converting();
    ain0 = 0.30;
    ain1 = 0.30 + 77.5 * LSB;
    ain2 = 0.30 + 180.5 * LSB;
    ain3 = 0.90;

    // CH changed in power-down and in reset: the first code is the new tap's
    begin_case("ch_during_pd");
    ch = 2'd0;
    settle_converting();
    settle_converting();
    mid_clock();
    pd = 1'b1;
    edges_wait(10);
    ch = 2'd3;
    edges_wait(10);
    #(period / 2);
    pd = 1'b0;
    released = edges;
    check_wake(released, WAKE_EDGES, 3, rate_in);
    if (last_valid_code != 255) fail($sformatf("first code %0d, expected 255", last_valid_code));

    begin_case("ch_after_reset");
    ch = 2'd0;
    settle_converting();
    settle_converting();
    mid_clock();
    rst_n = 1'b0;
    edges_wait(4);
    ch = 2'd3;
    edges_wait(4);
    #(period / 2);
    rst_n = 1'b1;
    released = edges;
    check_wake(released, WAKE_EDGES, 3, rate_in);
    if (last_valid_code != 255) fail($sformatf("first code %0d, expected 255", last_valid_code));

    // PD pulses next to a CLK edge: rise 1 ns before it, or fall 1 ns after it
    pd_pulse_case("pd_1us_rise_before_posedge", 1000.0, -1.0, 0);
    pd_pulse_case("pd_1us_fall_after_posedge", 1000.0, 1.0, 0);
    pd_pulse_case("pd_50ns_rise_before_posedge", 50.0, -1.0, 0);
    pd_pulse_case("pd_50ns_fall_after_posedge", 50.0, 1.0, 0);
    pd_pulse_case("pd_2ns_across_posedge", 2.0, -1.0, 0);
    pd_pulse_case("pd_2ns_fall_before_posedge", 2.0, -3.0, 0);
    pd_pulse_case("pd_2ns_rise_after_posedge", 2.0, 3.0, 0);
    pd_pulse_case("pd_50ns_rise_before_negedge", 50.0, -1.0, 1);
    pd_pulse_case("pd_2ns_across_negedge", 2.0, -1.0, 1);

    // RST_N pulsed in sleep, 1 us mid-clock and 2 ns across a posedge
    begin_case("rst_during_sleep");
    ch = 2'd2;
    settle_converting();
    mid_clock();
    pd = 1'b1;
    edges_wait(5);
    #(period / 2);
    rst_n = 1'b0;
    #500;
    if (sleep !== 1'b1) fail("awake in reset during sleep");
    if (rate !== 1'b0) fail("rate output not reset");
    #500;
    rst_n = 1'b1;
    if (valid !== 1'b0 || code !== 8'd0) fail("VALID or CODE not cleared");
    edges_wait(3);
    #1;
    if (rate !== rate_in) fail("rate output does not follow RATE in sleep after reset");
    @(posedge clk);
    #(period - 1.0);
    rst_n = 1'b0;
    #2;
    rst_n = 1'b1;
    edges_wait(5);
    if (sleep !== 1'b1) fail("awake after RST_N pulses with PD asserted");
    #(period / 2);
    pd = 1'b0;
    released = edges;
    check_wake(released, WAKE_EDGES, 2, rate_in);

    // RATE and CLK period changed mid-phase, in both orders and both directions
    rate_clock_case("rate_then_clock_down", 1, 1'b0);
    rate_clock_case("clock_then_rate_up", 0, 1'b1);
    rate_clock_case("clock_then_rate_down", 0, 1'b0);
    rate_clock_case("rate_then_clock_up", 1, 1'b1);
    rate_before_boundary_case("rate_before_boundary_down");
    rate_before_boundary_case("rate_before_boundary_up");

    // RATE toggled within 1 ns of the PD release
    rate_at_wake_case("rate_1ns_before_release", period / 2, -1.0, 0);
    rate_at_wake_case("rate_1ns_after_release", period / 2, 1.0, 0);
    rate_at_wake_case("rate_with_release", period / 2, 0.0, 0);
    rate_at_wake_case("rate_before_posedge_release_after", period + 0.5, -1.0, 0);
    rate_at_wake_case("release_before_posedge_rate_after", period - 0.5, 1.0, 1);

    // RATE and CH changed in power-down with CLK stopped, released before and after the restart
    for (int order = 0; order < 2; order++) begin
      begin_case(order == 0 ? "rate_in_pd_clock_stopped_release_first" : "rate_in_pd_clock_stopped_clock_first");
      ch = 2'd1;
      settle_converting();
      old_rate = rate_in;
      mid_clock();
      pd = 1'b1;
      #1000;
      @(negedge clk);
      clk_run = 1'b0;
      #20000;
      if (sleep !== 1'b1) fail("awake with CLK stopped");
      rate_in = !old_rate;
      ch = 2'd3;
      period = rate_in ? PERIOD_4K : PERIOD_400;
      #20000;
      if (order == 0) begin
        pd = 1'b0;
        released = edges;
        #5000;
        clk_run = 1'b1;
      end else begin
        clk_run = 1'b1;
        edges_wait(2);
        #(period / 2);
        pd = 1'b0;
        released = edges;
      end
      check_wake(released, WAKE_EDGES, 3, !old_rate);
    end

    // PD inside a conversion whose RATE change is still waiting for the boundary
    for (int direction = 0; direction < 2; direction++) begin
      begin_case(direction == 0 ? "pd_with_rate_pending_down" : "pd_with_rate_pending_up");
      ch = 2'd2;
      settle_converting();
      v0 = last_valid;
      old_rate = rate_in;
      edges_wait(20);
      #(period / 2);
      rate_in = !old_rate;
      edges_wait(20);
      #(period / 2);
      pd = 1'b1;
      wait (edges == v0 + CONVERSION + 2);
      #1;
      if (valid_count != 0 && last_valid > v0) fail("VALID from the conversion cut by PD");
      if (rate !== rate_in) fail("rate output does not follow RATE in sleep");
      period = rate_in ? PERIOD_4K : PERIOD_400;
      edges_wait(4);
      #(period / 2);
      pd = 1'b0;
      released = edges;
      check_wake(released, WAKE_EDGES, 2, !old_rate);
    end

    // reset with RATE at either level
    for (int level = 0; level < 2; level++) begin
      begin_case(level == 0 ? "reset_rate_low" : "reset_rate_high");
      ch = 2'd1;
      settle_converting();
      mid_clock();
      rst_n = 1'b0;
      rate_in = 1'(level);
      period = rate_in ? PERIOD_4K : PERIOD_400;
      edges_wait(3);
      if (rate !== 1'b0) fail("rate output not reset");
      #(period / 2);
      rst_n = 1'b1;
      released = edges;
      edges_wait(4);
      #1;
      if (rate !== rate_in) fail($sformatf("rate output %b after the first wait clock, RATE %b", rate, rate_in));
      check_wake(released, WAKE_EDGES, 1, 1'(level));
    end

    settle_converting();
    $display("note %0d CLK edges", edges);
    for (int i = 1; i <= cases; i++) $display("case %s failures %0d", case_names[i], case_failures[i]);
    $display("summary cases %0d failures %0d", cases, failures);
    $finish;
  end

  // watchdog
  initial begin
    #(2.0e9);
    fail("watchdog: the bench did not finish");
    $display("summary cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
