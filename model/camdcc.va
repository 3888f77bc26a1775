// camdcc behavioural model: weighted sum with a cubic term behind one pole
`include "constants.vams"
`include "disciplines.vams"

module camdcc_va(vdd, vss, vddl, in1, in2, in3, in4, wp1, wp2, wp3, wp4, wn1, wn2, wn3, wn4, vb, iref,
                 en, clamp, out);
  inout vdd, vss, vddl, in1, in2, in3, in4, wp1, wp2, wp3, wp4, wn1, wn2, wn3, wn4, vb, iref, en, clamp, out;
  electrical vdd, vss, vddl, in1, in2, in3, in4, wp1, wp2, wp3, wp4, wn1, wn2, wn3, wn4, vb, iref, en, clamp, out;
  electrical settled;

  // fitted per corner by the model bench; the defaults are its tt fit
  parameter real g = 0.41317 from (0:inf);      // V/V per unit weight
  parameter real vos = -0.0556e-3;              // V
  parameter real a3 = -0.77515e-3;              // V/V^3
  parameter real fp = 2.9268e6 from (0:inf);    // Hz

  // fixed by the design
  parameter real w_full = 0.5 from (0:inf);     // gate difference of a full weight, V
  parameter real r_in = 66.7e3 from (0:inf);    // 200k into half, 150k tap to inn at vb - x/2
  parameter real r_out = 100.0 from (0:inf);
  parameter real r_iref = 50.0e3 from (0:inf);  // iref pin while enabled, open in power-down
  parameter real i_active = 0.95e-3 from [0:inf);
  parameter real i_off = 0.1e-6 from [0:inf);
  parameter real v_logic = 0.03 from (0:inf);   // width of the logic threshold

  real sum, v_mid, on, clamped, v_run, v_target;

  analog begin
    // weighted sum, w = (wp - wn) / w_full and x = in - vb
    sum = V(wp1, wn1) / w_full * V(in1, vb) + V(wp2, wn2) / w_full * V(in2, vb)
        + V(wp3, wn3) / w_full * V(in3, vb) + V(wp4, wn4) / w_full * V(in4, vb);

    // en and clamp about half the logic supply
    on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vddl, vss)) / v_logic));
    clamped = 0.5 * (1.0 + tanh((V(clamp, vss) - 0.5 * V(vddl, vss)) / v_logic));

    // running, clamped at mid-rail, pulled to vss in power-down
    v_mid = 0.5 * V(vdd, vss);
    v_run = v_mid + vos + g * sum + a3 * sum * sum * sum;
    v_target = on * (clamped * v_mid + (1.0 - clamped) * v_run);

    // one pole, as a unit resistor and capacitor
    I(settled, vss) <+ V(settled, vss) - v_target;
    I(settled, vss) <+ ddt(V(settled, vss)) / (`M_TWO_PI * fp);
    I(out, vss) <+ (V(out, vss) - V(settled, vss)) / r_out;

    // pins
    // The input current returns through the buffer's output to the supplies, not through the vb pin,
    // which carries no DC current.
    I(in1, vss) <+ V(in1, vb) / r_in;
    I(in2, vss) <+ V(in2, vb) / r_in;
    I(in3, vss) <+ V(in3, vb) / r_in;
    I(in4, vss) <+ V(in4, vb) / r_in;
    I(iref, vss) <+ on * V(iref, vss) / r_iref;
    I(vdd, vss) <+ on * i_active + (1.0 - on) * i_off;
  end
endmodule
