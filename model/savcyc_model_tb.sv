// Converts a list of tap levels with adc_control and the model, one level a conversion, and writes the codes.
`timescale 1ns / 1ps

module savcyc_model_tb;

  // +levels=FILE ("volts channel" a line), +codes=FILE, +rate=1 (4 kS/s) or 0 (400 S/s)
  string levels_path, codes_path;
  int    rate_pin;
  real   half_clock;
  real   levels [$];
  int    channels [$];

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, rate_in;
  logic [1:0] ch = 2'd0;
  real ain0, ain1, ain2, ain3;

  logic sleep, rate, s2d_top, s2d_trk, s2d_xfer, s2d_c4rst;
  logic [3:0] tap;
  logic m1_samp, m1_fb, m1_dacp, m1_dacm, m1_dacz, m1_ufb, m1_osh, m1_rst, m1_chg, m1_shr, m1_cmrst;
  logic m2_samp, m2_fb, m2_dacp, m2_dacm, m2_dacz, m2_ufb, m2_osh, m2_rst, m2_chg, m2_shr, m2_cmrst;
  logic strobe_a, strobe_b, sign;
  logic cmp_a_hi, cmp_a_lo, cmp_b_hi, cmp_b_lo;
  logic [7:0] code;
  logic valid;

  adc_control control (.*);
  savcyc_model model (.*);

  function automatic void apply(input int index);
    real idle;
    idle = 0.6;
    ain0 = idle;
    ain1 = idle;
    ain2 = idle;
    ain3 = idle;
    ch = 2'(channels[index]);
    case (channels[index])
      0: ain0 = levels[index];
      1: ain1 = levels[index];
      2: ain2 = levels[index];
      default: ain3 = levels[index];
    endcase
  endfunction

  initial begin
    int  file, count, channel, written;
    real level;
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "savcyc_model_tb: +levels=FILE is needed");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "savcyc_model_tb: +codes=FILE is needed");
    if (!$value$plusargs("rate=%d", rate_pin)) rate_pin = 1;
    rate_in = rate_pin != 0;
    half_clock = rate_in ? 1.0e9 / 4000.0 / 128.0 : 1.0e9 / 400.0 / 128.0;

    file = $fopen(levels_path, "r");
    if (file == 0) $fatal(1, "savcyc_model_tb: cannot open %s", levels_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d\n", level, channel);
      if (count == 2) begin
        levels.push_back(level);
        channels.push_back(channel);
      end else if (count > 0) $fatal(1, "savcyc_model_tb: unreadable line %0d in %s", levels.size() + 1, levels_path);
    end
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "savcyc_model_tb: no levels in %s", levels_path);

    // The level of sample k is set before sample k is taken (wait or phase 8), just after sample k-1.
    apply(0);
    fork
      forever #(half_clock) clk = ~clk;
    join_none
    file = $fopen(codes_path, "w");
    #(10.0 * half_clock) rst_n = 1'b1;
    written = 0;
    fork
      forever begin
        @(posedge s2d_xfer);
        if (written + 1 < levels.size()) apply(written + 1);
        @(posedge valid);
        $fdisplay(file, "%0d", code);
        written++;
        if (written == levels.size()) begin
          $fclose(file);
          $finish;
        end
      end
    join_none
  end

endmodule
