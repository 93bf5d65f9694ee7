// SAR control for d_cosim

`timescale 1ns / 1ps

// The Icarus shim in ngspice moves at most 32 bits a port and hangs on a
// wider one, so the outputs are split into the switch controls and the code.
module sar_cosim (
    input  logic [ 4:0] inputs,
    output logic [29:0] controls,
    output logic [16:0] code
);

  logic        clk, rst_n, cal_en, comp_p, comp_n;
  logic        track, strobe, stack, integ, grst, eq;
  logic [10:0] dp, dn;
  logic [15:0] dout;
  logic        dvalid, cal_done, cal_err;

  assign {clk, rst_n, cal_en, comp_p, comp_n} = inputs;
  assign controls = {track, strobe, stack, integ, grst, eq, dp, dn, cal_done, cal_err};
  assign code = {dvalid, dout};

  sar_control control (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .comp_p(comp_p),
      .comp_n(comp_n),
      .track(track),
      .strobe(strobe),
      .stack(stack),
      .integ(integ),
      .grst(grst),
      .eq(eq),
      .dp(dp),
      .dn(dn),
      .dout(dout),
      .dvalid(dvalid),
      .cal_done(cal_done),
      .cal_err(cal_err)
  );

endmodule
