// fgcell: dual-injector floating-gate cell, the load that wetrail's rails serve.
//
// After A. Thomsen and M. A. Brooke, "Low Control Voltage Programming of Floating Gate
// MOSFETs and Applications" (IEEE, 1994), section II (device structure, the dead band
// V_hi > V_fg - V_ti > V_lo) and its appendix (tunnelling current exponential in the
// injector voltage, floating-gate charge integrated as a state).
//
// Ports: TI1 (injector at +6 V), TI2 (injector at -6 V), CG (control gate), D, S (read
// transistor; S is also the reference of every coupling capacitor).
//
// Floating-gate voltage: V_fg = (Q + Ccg*V_cg + Ct1*V_ti1 + Ct2*V_ti2 + Cgs*V_s) / C_total.
// Injector current (Fowler-Nordheim): I = A * area * E^2 * exp(-B / E), E = |V| / tox, signed
// with V; electrons leave the gate through TI1 (Q rises) and enter through TI2 (Q falls).
// Read transistor: square law, Id = beta/2 * (Vgs - Vt)^2 in saturation, triode below.
// Charge as state: Q is the voltage of the inner node q times qscale; its only DC path is a
// retention conductance whose time constant (cq / gret = 1e6 s) is far past any bench, so Q
// holds its start value q0 in the operating point and then integrates the tunnelling current.
//
// OpenVAF is continuous-time only: this file uses ddt, exp and limiting, nothing else.
`include "constants.vams"
`include "disciplines.vams"

module fgcell(TI1, TI2, CG, D, S);
    inout TI1, TI2, CG, D, S;
    electrical TI1, TI2, CG, D, S;
    electrical q;

    // Fowler-Nordheim constants for Si/SiO2 (Lenzlinger and Snow, cited by the paper as [7]).
    parameter real afn = 1.25e-6;     // A/V^2
    parameter real bfn = 2.54e10;     // V/m
    // Assumptions (stated, not from the paper): injector 1 um x 1 um of 8.8 nm oxide, so that
    // 1 fA flows at 6.5 V across it and 6.0 V (the rails, control gate at 0) lies in the dead band.
    parameter real tox = 8.8e-9;      // m
    parameter real area = 1e-12;      // m^2
    parameter real ct1 = 3.8e-15;     // F, injector 1 coupling (3.9 eps0 / tox x area)
    parameter real ct2 = 3.8e-15;     // F, injector 2 coupling
    parameter real ccg = 40e-15;      // F, control gate (the paper's K_cg near 0.5)
    parameter real cgs = 30e-15;      // F, read transistor gate to source
    // Read transistor: the paper's W/L = 4 um / 2 um device.
    parameter real beta = 40e-6;      // A/V^2
    parameter real vt = 0.7;          // V
    parameter real q0 = 0.0;          // C, floating-gate charge at the start
    parameter real qscale = 1e-15;    // C per volt of the state node
    parameter real cq = 1e-12;        // F, state node capacitance (any value; sets the scale only)
    parameter real emin = 1e7;        // V/m, below this the exponential is zero to double precision
    parameter real emax = 2e9;        // V/m, limiting for convergence (far past breakdown)

    real ctot, qfg, vfg, v1, v2, e1, e2, i1, i2, vgs, vds, id;

    analog function real fn;
        input v, a, b, t, ar, elo, ehi;
        real v, a, b, t, ar, elo, ehi, e;
        begin
            e = min(max(abs(v) / t, elo), ehi);
            fn = (v >= 0 ? 1.0 : -1.0) * a * ar * e * e * exp(-b / e);
        end
    endfunction

    analog begin
        ctot = ct1 + ct2 + ccg + cgs;
        qfg = V(q) * qscale;
        vfg = (qfg + ccg * V(CG) + ct1 * V(TI1) + ct2 * V(TI2) + cgs * V(S)) / ctot;
        v1 = V(TI1) - vfg;
        v2 = vfg - V(TI2);
        i1 = fn(v1, afn, bfn, tox, area, emin, emax);   // TI1 -> gate, raises Q
        i2 = fn(v2, afn, bfn, tox, area, emin, emax);   // gate -> TI2, lowers Q

        // Coupling capacitors, each from its terminal to the floating gate (held as V_fg).
        I(TI1, S) <+ ddt(ct1 * (V(TI1) - vfg)) + i1;
        I(TI2, S) <+ ddt(ct2 * (V(TI2) - vfg)) - i2;
        I(CG, S)  <+ ddt(ccg * (V(CG) - vfg));

        // Charge state: cq * dV(q)/dt = (i1 - i2) / qscale * cq, with a 1e6 s retention leak to q0.
        I(q) <+ ddt(cq * V(q)) - (i1 - i2) / qscale * cq + (V(q) - q0 / qscale) * cq / 1e6;

        // Read transistor.
        vgs = vfg - V(S);
        vds = V(D, S);
        if (vgs <= vt)
            id = 0.0;
        else if (vds < vgs - vt)
            id = beta * ((vgs - vt) * vds - 0.5 * vds * vds);
        else
            id = 0.5 * beta * (vgs - vt) * (vgs - vt);
        I(D, S) <+ id;
    end
endmodule
