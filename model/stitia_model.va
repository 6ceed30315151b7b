// stitia model elements

`include "disciplines.vams"

// Device current about its operating point
//   i_ds = i0 + gm vg + gds vd + gm2 vg^2 + gmd vg vd + gds2 vd^2
//             + gm3 vg^3 + gm2d vg^2 vd + gmd2 vg vd^2 + gds3 vd^3
//   vg = V(g, s) - vgs0, vd = V(d, s) - vds0
// This is the stage model of "Analysis and Design of Highly Linear Base-Band Filters for
// SAW-Less FDD Receivers" (section 3.2, eq. 3.1 and 3.2) taken one device at a time, with the
// cross terms that eq. 3.2 leaves out. The coefficients are fitted with their signs on .dc
// stage benches, in place of the magnitudes of its appendix A (eq. A.3 and A.4).
module fet_poly(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    parameter real vgs0 = 0.0;
    parameter real vds0 = 0.0;
    parameter real i0 = 0.0;
    parameter real gm = 0.0;
    parameter real gds = 0.0;
    parameter real gm2 = 0.0;
    parameter real gmd = 0.0;
    parameter real gds2 = 0.0;
    parameter real gm3 = 0.0;
    parameter real gm2d = 0.0;
    parameter real gmd2 = 0.0;
    parameter real gds3 = 0.0;

    real vg, vd;

    analog begin
        vg = V(g, s) - vgs0;
        vd = V(d, s) - vds0;
        I(d, s) <+ i0 + gm * vg + gds * vd
                 + gm2 * vg * vg + gmd * vg * vd + gds2 * vd * vd
                 + gm3 * vg * vg * vg + gm2d * vg * vg * vd + gmd2 * vg * vd * vd
                 + gds3 * vd * vd * vd;
    end
endmodule

// Transcapacitance: the current into node n that the slope of V(c) drives
//   i_n = c0 dV(c)/dt
// It carries the part of a stage's capacitance matrix that is not reciprocal (C_nc != C_cn).
module transcap(n, c);
    inout n, c;
    electrical n, c;

    (*type="instance"*) parameter real c0 = 0.0;

    analog begin
        I(n) <+ c0 * ddt(V(c));
    end
endmodule
