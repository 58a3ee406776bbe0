// kp_tune_cosim: rtl/kp_tune.sv (N = 3) as the tune bench's d_cosim instance sees it.
// ngspice's d_cosim with Icarus (simulation "ivlng") maps a module's ports, in their order,
// to the instance's input list and then its output list, a vector most significant bit
// first; here every port is one bit, so the deck names each net once, in this order:
//   inputs  clk rst_n start auto b0 b1 b2 cmp
//   outputs c0 c1 c2 done err ten sw rfon pchk az lclk
// The time unit is the deck's nanosecond; the logic itself has no delays.
`timescale 1ns / 1ps
module kp_tune_cosim (
    input  logic clk, rst_n, start, auto, b0, b1, b2, cmp,
    output logic c0, c1, c2, done, err, ten, sw, rfon, pchk, az, lclk);
  logic [2:0] code;
  kp_tune #(.N(3)) u_tune (
      .clk(clk), .rst_n(rst_n), .start(start), .auto(auto), .b({b2, b1, b0}), .cmp(cmp),
      .code(code), .done(done), .err(err), .ten(ten), .sw(sw), .rfon(rfon), .pchk(pchk),
      .az(az), .lclk(lclk));
  assign {c2, c1, c0} = code;
endmodule
