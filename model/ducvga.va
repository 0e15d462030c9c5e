// Small-signal and third-order model of the ducvga chain: the LNA and the VGA as two voltage blocks.

`include "constants.vams"
`include "disciplines.vams"

// LNA
// The port is R || C. The control voltage vc = vin + en drives u = a1 vc + a3 vc^3, and u reaches the
// ideal output through the high-pass corner wh and the pole pair w0, q:
//   H(s) = a1 (s/wh) / (1 + s/wh) / (1 + s/(q w0) + s^2/w0^2)
// The input noise en has the density en^2 (1 + (f/fn)^2).
module ducvga_lna(in, out);
  inout in, out;
  electrical in, out;
  electrical w, wn, wd, l, y, yd; // noise nodes, high-pass state, pole-pair states

  parameter real rin = 50 from (0:inf);
  parameter real cin = 0 from [0:inf);
  parameter real a1 = -7;
  parameter real a3 = 0;           // V/V^3
  parameter real fh = 1e8 from (0:inf);
  parameter real f0 = 3e9 from (0:inf);
  parameter real q = 0.5 from (0:inf);
  parameter real en = 0 from [0:inf); // V/sqrt(Hz)
  parameter real fn = 1e15 from (0:inf);

  real vc, u, tau0;

  analog begin
    tau0 = 1 / (`M_TWO_PI * f0);

    // PORT
    I(in) <+ V(in) / rin + cin * ddt(V(in));

    // INPUT NOISE
    I(w) <+ V(w);
    I(w) <+ white_noise(en * en, "en");
    I(wn) <+ V(wn);
    I(wn) <+ white_noise(en * en, "en_rising");
    I(wd) <+ V(wd) - ddt(V(wn)) / (`M_TWO_PI * fn);

    // GAIN AND CUBIC
    vc = V(in) + V(w) + V(wd);
    u = a1 * vc + a3 * vc * vc * vc;

    // HIGH-PASS CORNER
    I(l) <+ V(l) + ddt(V(l)) / (`M_TWO_PI * fh) - u;

    // POLE PAIR
    I(yd) <+ V(yd) - tau0 * ddt(V(y));
    I(y) <+ V(y) + V(yd) / q + tau0 * ddt(V(yd)) - (u - V(l));
    V(out) <+ V(y);
  end
endmodule

// VGA
// The same form, with every gain coefficient and pole taken from the code.
module ducvga_vga(in, out);
  inout in, out;
  electrical in, out;
  electrical w, wn, wd, l, y, yd;

  (* type="instance" *) parameter integer code = 7 from [0:7];
  parameter real rin = 1e6 from (0:inf);
  parameter real cin = 0 from [0:inf);
  parameter real en = 0 from [0:inf);
  parameter real fn = 1e15 from (0:inf);
  parameter real a1_0 = 1, a1_1 = 1, a1_2 = 1, a1_3 = 1, a1_4 = 1, a1_5 = 1, a1_6 = 1, a1_7 = 1;
  parameter real a3_0 = 0, a3_1 = 0, a3_2 = 0, a3_3 = 0, a3_4 = 0, a3_5 = 0, a3_6 = 0, a3_7 = 0;
  parameter real fh_0 = 1e8, fh_1 = 1e8, fh_2 = 1e8, fh_3 = 1e8, fh_4 = 1e8, fh_5 = 1e8, fh_6 = 1e8, fh_7 = 1e8;
  parameter real f0_0 = 3e9, f0_1 = 3e9, f0_2 = 3e9, f0_3 = 3e9, f0_4 = 3e9, f0_5 = 3e9, f0_6 = 3e9, f0_7 = 3e9;
  parameter real q_0 = 0.5, q_1 = 0.5, q_2 = 0.5, q_3 = 0.5, q_4 = 0.5, q_5 = 0.5, q_6 = 0.5, q_7 = 0.5;

  real a1, a3, fh, f0, q, vc, u, tau0;

  analog begin
    case (code)
      0: begin a1 = a1_0; a3 = a3_0; fh = fh_0; f0 = f0_0; q = q_0; end
      1: begin a1 = a1_1; a3 = a3_1; fh = fh_1; f0 = f0_1; q = q_1; end
      2: begin a1 = a1_2; a3 = a3_2; fh = fh_2; f0 = f0_2; q = q_2; end
      3: begin a1 = a1_3; a3 = a3_3; fh = fh_3; f0 = f0_3; q = q_3; end
      4: begin a1 = a1_4; a3 = a3_4; fh = fh_4; f0 = f0_4; q = q_4; end
      5: begin a1 = a1_5; a3 = a3_5; fh = fh_5; f0 = f0_5; q = q_5; end
      6: begin a1 = a1_6; a3 = a3_6; fh = fh_6; f0 = f0_6; q = q_6; end
      default: begin a1 = a1_7; a3 = a3_7; fh = fh_7; f0 = f0_7; q = q_7; end
    endcase
    tau0 = 1 / (`M_TWO_PI * f0);

    // PORT
    I(in) <+ V(in) / rin + cin * ddt(V(in));

    // INPUT NOISE
    I(w) <+ V(w);
    I(w) <+ white_noise(en * en, "en");
    I(wn) <+ V(wn);
    I(wn) <+ white_noise(en * en, "en_rising");
    I(wd) <+ V(wd) - ddt(V(wn)) / (`M_TWO_PI * fn);

    // GAIN AND CUBIC
    vc = V(in) + V(w) + V(wd);
    u = a1 * vc + a3 * vc * vc * vc;

    // HIGH-PASS CORNER
    I(l) <+ V(l) + ddt(V(l)) / (`M_TWO_PI * fh) - u;

    // POLE PAIR
    I(yd) <+ V(yd) - tau0 * ddt(V(y));
    I(y) <+ V(y) + V(yd) / q + tau0 * ddt(V(yd)) - (u - V(l));
    V(out) <+ V(y);
  end
endmodule
