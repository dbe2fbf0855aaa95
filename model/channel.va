`include "constants.vams"
`include "disciplines.vams"

// one column of begonia-charge, with the channel's own ports; continuous time only, so a held
// value is a capacitor on a smooth switch and a logic line is a tanh of its level
module channel(in, out, vref, vbl, vcal_hi, vcal_lo, inj, az, prst, t0, t1, t2, t3, t4, cmp, vdd, vss);
  inout in, out, vref, vbl, vcal_hi, vcal_lo, inj, az, prst, t0, t1, t2, t3, t4, cmp, vdd, vss;
  electrical in, out, vref, vbl, vcal_hi, vcal_lo, inj, az, prst, t0, t1, t2, t3, t4, cmp, vdd, vss;
  electrical sw, q, a, b, c, h, y;

  // csa
  parameter real cf = 100e-15 from (0:inf);
  parameter real cinj = 100e-15 from (0:inf);
  parameter real loss = 0.005 from [0:1);
  parameter real tau_f = 17e-6 from (0:inf);
  parameter real tau_rst = 50e-9 from (0:inf);
  parameter real g_fol = 0.97 from (0:inf);
  // injection switch
  parameter real tau_inj = 5e-9 from (0:inf);
  parameter real tau_ret = 0.5e-6 from (0:inf);
  // shaper: CR, RC, gain g_sh K(code), RC
  parameter real tau_d = 0.5e-6 from (0:inf);
  parameter real tau_1 = 0.5e-6 from (0:inf);
  parameter real tau_2 = 0.5e-6 from (0:inf);
  parameter real g_sh = 1.10 from (0:inf);
  parameter real k0 = 3.2640, k1 = 3.2917, k2 = 3.3199, k3 = 3.3485;
  parameter real k4 = 3.3777, k5 = 3.4074, k6 = 3.4376, k7 = 3.4683;
  parameter real k8 = 3.4996, k9 = 3.5315, k10 = 3.5639, k11 = 3.5970;
  parameter real k12 = 3.6306, k13 = 3.6649, k14 = 3.6999, k15 = 3.7355;
  parameter real k16 = 3.7719, k17 = 3.8089, k18 = 3.8467, k19 = 3.8852;
  parameter real k20 = 3.9245, k21 = 3.9646, k22 = 4.0056, k23 = 4.0474;
  parameter real k24 = 4.0900, k25 = 4.1336, k26 = 4.1782, k27 = 4.2237;
  parameter real k28 = 4.2702, k29 = 4.3177, k30 = 4.3663, k31 = 4.4160;
  // buffer and baseline
  parameter real g_buf = 0.9 from (0:inf);
  parameter real v_off = -0.45;
  // comparator
  parameter real r_cmp = 1.005 from (0:inf);
  parameter real v_cmp = 0;
  parameter real v_w = 1e-3 from (0:inf);
  parameter real tau_cmp = 30e-9 from (0:inf);
  parameter real tau_az = 20e-9 from (0:inf);
  parameter real az_level = 0 from [0:1];
  // numerics: the input's hold on vref, the internal nodes' scale, a held node's leak
  parameter real g_in = 1 from (0:inf);
  parameter real c0 = 1e-12 from (0:inf);
  parameter real w_leak = 1e-9 from [0:1);

  real vd, w_inj, w_az, w_prst, code, kc, tau_sw, v_sw, i_in, v_f, v_out, s, d;

  analog function real high;
    input x, vd;
    real x, vd;
    high = 0.5*(1 + tanh((x - 0.5*vd)/(0.02*vd + 1e-3)));
  endfunction

  analog function real hat;
    input x;
    real x;
    hat = (abs(x) < 1) ? 1 - abs(x) : 0;
  endfunction

  analog function real floor0;
    input x;
    real x;
    floor0 = (x > 0.2) ? x : 0.02*ln(1 + exp(x/0.02));
  endfunction

  analog begin
    vd = V(vdd, vss);
    w_inj = high(V(inj, vss), vd);
    w_az = high(V(az, vss), vd);
    w_prst = high(V(prst, vss), vd);
    code = high(V(t0, vss), vd) + 2*high(V(t1, vss), vd) + 4*high(V(t2, vss), vd)
         + 8*high(V(t3, vss), vd) + 16*high(V(t4, vss), vd);
    kc =
      k0*hat(code - 0) + k1*hat(code - 1) + k2*hat(code - 2) + k3*hat(code - 3) +
      k4*hat(code - 4) + k5*hat(code - 5) + k6*hat(code - 6) + k7*hat(code - 7) +
      k8*hat(code - 8) + k9*hat(code - 9) + k10*hat(code - 10) + k11*hat(code - 11) +
      k12*hat(code - 12) + k13*hat(code - 13) + k14*hat(code - 14) + k15*hat(code - 15) +
      k16*hat(code - 16) + k17*hat(code - 17) + k18*hat(code - 18) + k19*hat(code - 19) +
      k20*hat(code - 20) + k21*hat(code - 21) + k22*hat(code - 22) + k23*hat(code - 23) +
      k24*hat(code - 24) + k25*hat(code - 25) + k26*hat(code - 26) + k27*hat(code - 27) +
      k28*hat(code - 28) + k29*hat(code - 29) + k30*hat(code - 30) + k31*hat(code - 31);

    // vcal_sw: vcal_lo while inj is high, a fast edge down and a slow one back
    tau_sw = w_inj*tau_inj + (1 - w_inj)*tau_ret;
    v_sw = w_inj*V(vcal_lo, vss) + (1 - w_inj)*V(vcal_hi, vss);
    I(sw, vss) <+ c0*(ddt(V(sw, vss)) - (v_sw - V(sw, vss))/tau_sw);

    // csa: in held at vref; the charge that arrives, less the share lost, steps Cf by -Q/Cf,
    // which Mf discharges with tau_f (and prst at once)
    i_in = g_in*V(in, vref);
    I(in, vss) <+ i_in;
    I(q, vss) <+ c0*(ddt(V(q, vss)) + (1 - loss)*(i_in + cinj*ddt(V(sw, vss)))/cf
                     + V(q, vss)/tau_f + w_prst*V(q, vss)/tau_rst);
    v_f = g_fol*V(q, vss);

    // shaper: CR, RC, the amplifier's gain, RC
    I(a, vss) <+ c0*(ddt(V(a, vss) - v_f) + V(a, vss)/tau_d);
    I(b, vss) <+ c0*(ddt(V(b, vss)) + (V(b, vss) - V(a, vss))/tau_1);
    I(c, vss) <+ c0*(ddt(V(c, vss)) + (V(c, vss) - g_sh*kc*V(b, vss))/tau_2);

    // buffer: its gain and the baseline; the sink cuts off near 0 V
    v_out = floor0(V(vbl, vss) + v_off + g_buf*V(c, vss));
    V(out, vss) <+ v_out;

    // comparator: out and r_cmp vcal_sw summed, the sum sampled while az is high; it trips
    // when the sum rises v_cmp over the sample, with gain 1/v_w and lag tau_cmp
    s = v_out + r_cmp*V(sw, vss);
    I(h, vss) <+ c0*(ddt(V(h, vss)) - (w_az + w_leak)*(s - V(h, vss))/tau_az);
    d = 0.5*(1 + tanh((s - V(h, vss) - v_cmp)/v_w));
    I(y, vss) <+ c0*(ddt(V(y, vss)) - (w_az*az_level + (1 - w_az)*d - V(y, vss))/tau_cmp);
    V(cmp, vss) <+ vd*V(y, vss);
  end
endmodule
