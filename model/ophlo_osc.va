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

    real v, vct, dvdd, dvct, r, c, i_max, g_m, wz, wp;

    analog begin
        v = V(tp, tn);
        dvdd = V(vdd) - vdd0;
        wz = 2 * `M_PI * fz;
        wp = 2 * `M_PI * fp;

        // regulator's pole on its state, zero as feed-through
        I(xr) <+ V(xr) + ddt(V(xr)) / wp - h0 * dvdd;
        vct = vct0 + (1 - wp / wz) * V(xr) + (wp / wz) * h0 * dvdd;
        dvct = vct - vct0;

        // tank charge q(v)
        c = c0 * (1 + kct * dvct + kdd * dvdd);
        I(tp, tn) <+ ddt(c * v + c2 * v * v * v / 3);
        I(tp, tn) <+ gp * v;

        // coil L with series R
        r = rs * (1 + tc1 * ($temperature - `P_CELSIUS0 - tnom));
        I(tp, tn) <+ V(il);
        I(il) <+ V(tp, tn) - r * V(il) - ddt(l * V(il));

        // core's saturating negative conductance
        i_max = imax * (1 + imax_dd * dvdd + imax_ct * dvct);
        g_m = gm * (1 + gm_dd * dvdd + gm_ct * dvct);
        I(tp, tn) <+ -i_max * tanh(g_m * v / i_max);
    end
endmodule
