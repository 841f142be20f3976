// Reset test of adc_control: every output sampled after both CLK edges from the release of RST_N
`timescale 1ns / 1ps

module adc_control_reset_tb;

  localparam real PERIOD = 3906.25;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       rate_in = 1'b1;
  logic [1:0] ch = 2'd2;
  logic       cmp_a_hi = 1'b0, cmp_a_lo = 1'b0, cmp_b_hi = 1'b0, cmp_b_lo = 1'b0;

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

  always #(PERIOD / 2) clk = ~clk;

  // comparator decisions from a fixed-seed LFSR, new at every strobe
  logic [15:0] lfsr = 16'hace1;

  always @(posedge strobe_a or posedge strobe_b) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    {cmp_a_hi, cmp_a_lo, cmp_b_hi, cmp_b_lo} = lfsr[3:0];
  end

  // The name list and the sample vector must stay in the same order.
  task automatic print_names;
    $write("outputs sleep rate tap[3] tap[2] tap[1] tap[0] s2d_top s2d_trk s2d_xfer s2d_c4rst");
    $write(" m1_samp m1_fb m1_dacp m1_dacm m1_dacz m1_ufb m1_osh m1_rst m1_chg m1_shr m1_cmrst");
    $write(" m2_samp m2_fb m2_dacp m2_dacm m2_dacz m2_ufb m2_osh m2_rst m2_chg m2_shr m2_cmrst");
    $write(" strobe_a strobe_b sign code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]");
    $display(" valid");
  endtask

  logic [43:0] outputs;

  assign outputs = {sleep, rate, tap, s2d_top, s2d_trk, s2d_xfer, s2d_c4rst,
                    m1_samp, m1_fb, m1_dacp, m1_dacm, m1_dacz, m1_ufb, m1_osh, m1_rst, m1_chg, m1_shr, m1_cmrst,
                    m2_samp, m2_fb, m2_dacp, m2_dacm, m2_dacz, m2_ufb, m2_osh, m2_rst, m2_chg, m2_shr, m2_cmrst,
                    strobe_a, strobe_b, sign, code, valid};

  bit sampling = 1'b0;
  int samples = 0;
  int valids = 0;

  always @(clk) if (sampling) begin
    #1;
    samples++;
    if (valid === 1'b1 && clk) valids++;
    $display("sample %0t %s %b", $realtime, clk ? "rise" : "fall", outputs);
  end

  initial begin
    $timeformat(-9, 3, "", 12);
    print_names();

    // RST_N low from time zero with every input driven, released mid-clock
    #(PERIOD * 3.3);
    rst_n = 1'b1;
    $display("released %0t", $realtime);
    sampling = 1'b1;

    // wake-up and two conversions at 4 kS/s on AIN2
    repeat (107 + 2 * 64) @(posedge clk);

    // PD with RATE and CH changed in sleep, then a second wake-up and conversion with RATE low
    #(PERIOD / 4);
    pd = 1'b1;
    repeat (4) @(posedge clk);
    rate_in = 1'b0;
    ch = 2'd1;
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    pd = 1'b0;
    repeat (107 + 64) @(posedge clk);
    #(PERIOD / 2);

    $display("done samples %0d valids %0d", samples, valids);
    $finish;
  end

endmodule
