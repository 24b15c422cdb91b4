// OPHLO oscillator model
`include "constants.vams"
`include "disciplines.vams"

module ophlo_osc(tp, tn, vdd);
    inout tp, tn, vdd;
    electrical tp, tn, vdd;

    // coil current in amperes, as a node voltage
    electrical il;
    // regulator state: vct - vct0 without the zero's feed-through
    electrical xr;
    // tail state: the tail current's relative change without the zero's feed-through
    electrical xt;

    // tank capacitance against the differential voltage, VCT and VDD
    parameter real c0 = 3.0e-12 from (0:inf);
    parameter real c2 = 0.0;
    parameter real kct = 0.0;
    parameter real kdd = 0.0;

    // loss of the bank and the buffer
    parameter real gp = 0.0 from [0:inf);

    // coil: series R at tnom, with its temperature coefficient
    parameter real l = 5.76e-9 from (0:inf);
    parameter real rs = 4.343 from [0:inf);
    parameter real tc1 = 0.0;
    parameter real tnom = 27.0;

    // core: current limit and transconductance with their supply and centre-tap slopes
    parameter real imax = 1.2e-3 from (0:inf);
    parameter real gm = 6.0e-3 from (0:inf);
    parameter real imax_dd = 0.0;
    parameter real imax_ct = 0.0;
    parameter real gm_dd = 0.0;
    parameter real gm_ct = 0.0;

    // regulator: vct = vct0 + h0 (1 + s/wz) / (1 + s/wp) (vdd - vdd0); fz < 0 is a zero in the
    // right half-plane
    parameter real vdd0 = 1.2 from (0:inf);
    parameter real vct0 = 0.9 from (0:inf);
    parameter real h0 = 0.0;
    parameter real fz = 1.0e6 exclude 0;
    parameter real fp = 1.0e6 from (0:inf);

    // tail current: relative change it_h0 (1 + s/wzt) / (1 + s/wpt) (vdd - vdd0), measured by
    // .ac; the DC slopes above already hold its DC part, so only the rest is added
    parameter real it_h0 = 0.0;
    parameter real it_fz = 1.0e6 exclude 0;
    parameter real it_fp = 1.0e6 from (0:inf);
    // amplitude to frequency: the tank capacitance's relative change per relative change of the
    // amplitude from a0, beyond what c2 and the core's current limit give
    parameter real kaf = 0.0;
    parameter real a0 = 0.6 from (0:inf);

    real v, vct, dvdd, dvct, r, c, i_max, g_m, wz, wp, wzt, wpt, tail, excess, amp;

    analog begin
        v = V(tp, tn);
        dvdd = V(vdd) - vdd0;
        wz = 2 * `M_PI * fz;
        wp = 2 * `M_PI * fp;

        // regulator's pole on its state, zero as feed-through
        I(xr) <+ V(xr) + ddt(V(xr)) / wp - h0 * dvdd;
        vct = vct0 + (1 - wp / wz) * V(xr) + (wp / wz) * h0 * dvdd;
        dvct = vct - vct0;

        // tail current's coupling beyond DC
        wzt = 2 * `M_PI * it_fz;
        wpt = 2 * `M_PI * it_fp;
        I(xt) <+ V(xt) + ddt(V(xt)) / wpt - it_h0 * dvdd;
        tail = (1 - wpt / wzt) * V(xt) + (wpt / wzt) * it_h0 * dvdd;
        excess = tail - it_h0 * dvdd;

        // amplitude from the tank's stored energy, C v^2 + L i^2 = C A^2, smooth within a cycle;
        // 1 mV under the root keeps its slope finite at rest
        amp = sqrt(v * v + l / c0 * V(il) * V(il) + 1e-6);

        // tank charge q(v)
        c = c0 * (1 + kct * dvct + kdd * dvdd + kaf * (amp / a0 - 1));
        I(tp, tn) <+ ddt(c * v + c2 * v * v * v / 3);
        I(tp, tn) <+ gp * v;

        // coil L with series R
        r = rs * (1 + tc1 * ($temperature - `P_CELSIUS0 - tnom));
        I(tp, tn) <+ V(il);
        I(il) <+ V(tp, tn) - r * V(il) - ddt(l * V(il));

        // core's saturating negative conductance
        // A square-law pair's gm follows the root of its tail current, so half the excess.
        i_max = imax * (1 + imax_dd * dvdd + imax_ct * dvct + excess);
        g_m = gm * (1 + gm_dd * dvdd + gm_ct * dvct + 0.5 * excess);
        I(tp, tn) <+ -i_max * tanh(g_m * v / i_max);
    end
endmodule
