// ----------------------------------------------------------------------------
// tonepass.va
// Behavioural model of the VDTA ladder filter
// ----------------------------------------------------------------------------

// Every stage is a transconductor i = g (v - tau dv/dt) + k3 v^3, where tau is
// its excess delay and k3 its third-order term, with the conductance and
// capacitance that it adds to each of its nodes. IN reaches Gin's gates (g)
// through Cin, with Cdiv to the supplies and Rin to VCM. Each inductor is a
// VDTA and its capacitor, L = cz / (gx gz): gz charges cz from the ladder, gx
// feeds the capacitor voltage back. Every transconductor senses its input
// against VCM and drives its output from the supplies, which are the model's
// ground. A fourth terminal for the ground was tried and gave a wrong stopband
// through OpenVAF and ngspice, so the ground is implicit. VCM is the
// reference's output, so the gate capacitance that couples each node to it lets
// the signal reach VCM and, through the grounded inductors, the stopband. The
// buffer is linear. Values come from the block benches at one corner and trim
// code.

`include "disciplines.vams"

// The defaults are the plan's stage values; the model bench sets every
// parameter from the transistors at its corner and code.

module tonepass_model(in, out, vcm);
    inout in, out, vcm;
    electrical in, out, vcm;
    electrical g, n1, nm, n3;
    electrical z1, z2, z3;
    electrical zc1, zc2, zc3;

    // ------------------------------------------------------------------------
    // Source end
    // ------------------------------------------------------------------------

    // input network: Cin from IN to g, Cdiv from g, Rin from g to VCM, IN's stray
    parameter real cin   = 2e-12 from (0:inf);
    parameter real cdiv  = 1.6e-12;
    parameter real rin   = 2.5e6 from (0:inf);
    parameter real ciin  = 0;

    // Gin, every copy together, into n1 from g, with its gate capacitance on g
    parameter real gin   = 264e-6;
    parameter real tin   = 0;
    parameter real k3in  = 0;
    parameter real cgin  = 0;
    parameter real goin  = 0;
    parameter real coin  = 0;

    // Gs, a transconductor wired as a resistor on n1
    parameter real gs    = 123e-6;
    parameter real k3s   = 0;
    parameter real cs    = 0;

    // ------------------------------------------------------------------------
    // Ladder capacitors
    // ------------------------------------------------------------------------

    // C1 on n1, C2 from nm to n3, its parasitics on nm, C3 on n3
    parameter real c1    = 80e-12 from (0:inf);
    parameter real c2    = 6.4e-12 from (0:inf);
    parameter real cm    = 0;
    parameter real c3    = 80e-12 from (0:inf);

    // ------------------------------------------------------------------------
    // Inductors
    // ------------------------------------------------------------------------

    // L1, grounded on n1
    parameter real gz1   = 400e-6;
    parameter real tz1   = 0;
    parameter real k3z1  = 0;
    parameter real gx1   = 200e-6;
    parameter real tx1   = 0;
    parameter real k3x1  = 0;
    parameter real cz1   = 25.2e-12 from (0:inf);
    parameter real rz1   = 0;
    parameter real gzo1  = 0;
    parameter real gp1   = 0;
    parameter real cp1   = 0;

    // L2, floating from n1 (p) to nm (n)
    parameter real gz2   = 150e-6;
    parameter real tz2   = 0;
    parameter real k3z2  = 0;
    parameter real gx2   = 33e-6;
    parameter real tx2   = 0;
    parameter real k3x2  = 0;
    parameter real cz2   = 19.8e-12 from (0:inf);
    parameter real rz2   = 0;
    parameter real gzo2  = 0;
    parameter real gp2   = 0;
    parameter real cp2   = 0;
    parameter real gn2   = 0;
    parameter real cn2   = 0;
    parameter real cpn2  = 0;

    // L3, grounded on n3
    parameter real gz3   = 400e-6;
    parameter real tz3   = 0;
    parameter real k3z3  = 0;
    parameter real gx3   = 200e-6;
    parameter real tx3   = 0;
    parameter real k3x3  = 0;
    parameter real cz3   = 25.2e-12 from (0:inf);
    parameter real rz3   = 0;
    parameter real gzo3  = 0;
    parameter real gp3   = 0;
    parameter real cp3   = 0;

    // ------------------------------------------------------------------------
    // Load end and buffer
    // ------------------------------------------------------------------------

    // Gl, a transconductor wired as a resistor on n3
    parameter real gl    = 100e-6;
    parameter real k3l   = 0;
    parameter real cl    = 0;

    // source follower from n3 to OUT: gb (v(n3) - v(out)) - gbo v(out)
    parameter real gb    = 700e-6;
    parameter real tb    = 0;
    parameter real gbo   = 100e-6;
    parameter real cbo   = 0;
    parameter real cbi   = 0;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // output admittance of the VCM reference
    parameter real gvcm  = 40e-6;
    parameter real cvcm  = 50e-12;

    // gate capacitance from each node to VCM
    parameter real cvin  = 0;
    parameter real cvg   = 0;
    parameter real cv1   = 0;
    parameter real cvm   = 0;
    parameter real cv3   = 0;
    parameter real cvz1  = 0;
    parameter real cvz2  = 0;
    parameter real cvz3  = 0;

    real vin, vg, v1, vm, v3, vz1, vz2, vz3, vl2, vgs;
    real gg, g1, gm, g3, gz1v, gz2v, gz3v;

    analog begin
        // inputs against VCM
        vin = V(in, vcm);
        vg  = V(g, vcm);
        v1  = V(n1, vcm);
        vm  = V(nm, vcm);
        v3  = V(n3, vcm);
        vz1 = V(z1, vcm);
        vz2 = V(z2, vcm);
        vz3 = V(z3, vcm);
        vl2 = V(n1, nm);
        vgs = V(n3, out);

        // node voltages against the supplies
        gg   = V(g);
        g1   = V(n1);
        gm   = V(nm);
        g3   = V(n3);
        gz1v = V(z1);
        gz2v = V(z2);
        gz3v = V(z3);

        // reference
        I(vcm) <+ gvcm * V(vcm) + cvcm * ddt(V(vcm));
        I(in, vcm)  <+ cvin * ddt(vin);
        I(g, vcm)   <+ cvg * ddt(vg);
        I(n1, vcm)  <+ cv1 * ddt(v1);
        I(nm, vcm)  <+ cvm * ddt(vm);
        I(n3, vcm)  <+ cv3 * ddt(v3);
        I(z1, vcm)  <+ cvz1 * ddt(vz1);
        I(z2, vcm)  <+ cvz2 * ddt(vz2);
        I(z3, vcm)  <+ cvz3 * ddt(vz3);

        // input network
        I(in)      <+ ciin * ddt(V(in));
        I(in, g)   <+ cin * ddt(V(in, g));
        I(g)       <+ cdiv * ddt(gg);
        I(g, vcm)  <+ vg / rin;

        // Gin and Gs
        I(g)  <+ cgin * ddt(gg);
        I(n1) <+ -(gin * (vg - tin * ddt(vg)) + k3in * pow(vg, 3));
        I(n1) <+ goin * g1 + coin * ddt(g1);
        I(n1) <+ gs * v1 + k3s * pow(v1, 3) + cs * ddt(g1);

        // C1, C2, C3
        I(n1) <+ c1 * ddt(g1);
        I(nm, n3)  <+ c2 * ddt(V(nm, n3));
        I(nm) <+ cm * ddt(gm);
        I(n3) <+ c3 * ddt(g3);

        // L1: gz1 charges cz1 from n1, gx1 draws from n1
        I(z1)  <+ -(gz1 * (v1 - tz1 * ddt(v1)) + k3z1 * pow(v1, 3));
        I(z1, zc1)  <+ V(z1, zc1) / max(rz1, 1e-3);
        I(zc1) <+ cz1 * ddt(V(zc1));
        I(z1)  <+ gzo1 * gz1v;
        I(n1)  <+ gx1 * (vz1 - tx1 * ddt(vz1)) + k3x1 * pow(vz1, 3);
        I(n1)  <+ gp1 * g1 + cp1 * ddt(g1);

        // L2: gz2 charges cz2 from n1 - nm, gx2 draws from n1 into nm
        I(z2)  <+ -(gz2 * (vl2 - tz2 * ddt(vl2)) + k3z2 * pow(vl2, 3));
        I(z2, zc2)  <+ V(z2, zc2) / max(rz2, 1e-3);
        I(zc2) <+ cz2 * ddt(V(zc2));
        I(z2)  <+ gzo2 * gz2v;
        I(n1, nm)   <+ gx2 * (vz2 - tx2 * ddt(vz2)) + k3x2 * pow(vz2, 3);
        I(n1)  <+ gp2 * g1 + cp2 * ddt(g1);
        I(nm)  <+ gn2 * gm + cn2 * ddt(gm);
        I(n1, nm)   <+ cpn2 * ddt(vl2);

        // L3: gz3 charges cz3 from n3, gx3 draws from n3
        I(z3)  <+ -(gz3 * (v3 - tz3 * ddt(v3)) + k3z3 * pow(v3, 3));
        I(z3, zc3)  <+ V(z3, zc3) / max(rz3, 1e-3);
        I(zc3) <+ cz3 * ddt(V(zc3));
        I(z3)  <+ gzo3 * gz3v;
        I(n3)  <+ gx3 * (vz3 - tx3 * ddt(vz3)) + k3x3 * pow(vz3, 3);
        I(n3)  <+ gp3 * g3 + cp3 * ddt(g3);

        // Gl
        I(n3) <+ gl * v3 + k3l * pow(v3, 3) + cl * ddt(g3);

        // buffer
        I(n3)  <+ cbi * ddt(g3);
        I(out) <+ -gb * (vgs - tb * ddt(vgs));
        I(out) <+ gbo * V(out) + cbo * ddt(V(out));
    end
endmodule
