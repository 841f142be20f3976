// d_cosim shell: ngspice hands the logic one input vector and takes the outputs, first element MSB.
// The outputs are split at 32 bits because ngspice's Icarus shim keeps a port in one 32-bit word, and a
// wider port can hang it when a bit above 31 changes. The time precision is the shim's tick. The logic
// runs only once ngspice has passed the next tick after an input, so a tick of 100 ns put its outputs up
// to 100 ns in the past, and the time-step cuts that followed stopped the transient. With 1 ns ticks it
// answers within a nanosecond, and in the runs since no step back after a rejected timepoint has
// exceeded a tick.
`timescale 1us / 1ns

module adc_control_cosim (
    input  logic [9:0]  din,
    output logic [43:12] dout_high,
    output logic [11:0]  dout_low
);

  logic [43:0] dout;
  logic        sleep;

  // Bit 43 carries awake, not sleep: ngspice starts every d_cosim output at 0 before the logic has run,
  // and the bridge turns that 0 into a parked macro.
  assign dout[43]  = ~sleep;
  assign dout_high = dout[43:12];
  assign dout_low  = dout[11:0];

  adc_control control (
      .clk      (din[9]),
      .rst_n    (din[8]),
      .pd       (din[7]),
      .rate_in  (din[6]),
      .ch       (din[5:4]),
      .cmp_a_hi (din[3]),
      .cmp_a_lo (din[2]),
      .cmp_b_hi (din[1]),
      .cmp_b_lo (din[0]),
      .sleep    (sleep),
      .rate     (dout[42]),
      .tap      (dout[41:38]),
      .s2d_top  (dout[37]),
      .s2d_trk  (dout[36]),
      .s2d_xfer (dout[35]),
      .s2d_c4rst(dout[34]),
      .m1_samp  (dout[33]),
      .m1_fb    (dout[32]),
      .m1_dacp  (dout[31]),
      .m1_dacm  (dout[30]),
      .m1_dacz  (dout[29]),
      .m1_ufb   (dout[28]),
      .m1_osh   (dout[27]),
      .m1_rst   (dout[26]),
      .m1_chg   (dout[25]),
      .m1_shr   (dout[24]),
      .m1_cmrst (dout[23]),
      .m2_samp  (dout[22]),
      .m2_fb    (dout[21]),
      .m2_dacp  (dout[20]),
      .m2_dacm  (dout[19]),
      .m2_dacz  (dout[18]),
      .m2_ufb   (dout[17]),
      .m2_osh   (dout[16]),
      .m2_rst   (dout[15]),
      .m2_chg   (dout[14]),
      .m2_shr   (dout[13]),
      .m2_cmrst (dout[12]),
      .strobe_a (dout[11]),
      .strobe_b (dout[10]),
      .sign     (dout[9]),
      .code     (dout[8:1]),
      .valid    (dout[0])
  );

endmodule
