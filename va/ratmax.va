// ratmax: the largest of up to eight stress terms of node voltages, for the benches' device
// ratings (benches/post/ratings_gen.py writes the instances). A probe outside the circuit: its
// output node sits at the result through 1 S to ground (I(out) = V(out) - m), and it draws
// nothing from its inputs. Compiled by OpenVAF, so the derivatives are compiled code, not an
// interpreted expression tree (ngspice's B-source evaluates max(a, b) and its derivative for every
// input again at each Newton iteration).
// Term kinds (k1..k8; 0 leaves a slot out), of the slot's nodes a, b, c, d:
//   1  V(a) - V(b)                                   forward bias of a junction (a the p side)
//   2  |V(a) - V(b)|                                 plates of a capacitor, drain to source
//   3  |V(a) - min(V(b), V(c))|                      NMOS gate to source, PMOS gate to drain
//   4  |V(a) - max(V(b), V(c))|                      NMOS gate to drain, PMOS gate to source
//   5  max(V(a), V(b), V(c), V(d)) - min(...)        any two terminals of a device
`include "disciplines.vams"

module ratmax(out, a1, b1, c1, d1, a2, b2, c2, d2, a3, b3, c3, d3, a4, b4, c4, d4, a5, b5, c5, d5, a6, b6, c6, d6, a7, b7, c7, d7, a8, b8, c8, d8);
    inout out, a1, b1, c1, d1, a2, b2, c2, d2, a3, b3, c3, d3, a4, b4, c4, d4, a5, b5, c5, d5, a6, b6, c6, d6, a7, b7, c7, d7, a8, b8, c8, d8;
    electrical out, a1, b1, c1, d1, a2, b2, c2, d2, a3, b3, c3, d3, a4, b4, c4, d4, a5, b5, c5, d5, a6, b6, c6, d6, a7, b7, c7, d7, a8, b8, c8, d8;
    (*type="instance"*) parameter integer k1 = 0 from [0:5];
    (*type="instance"*) parameter integer k2 = 0 from [0:5];
    (*type="instance"*) parameter integer k3 = 0 from [0:5];
    (*type="instance"*) parameter integer k4 = 0 from [0:5];
    (*type="instance"*) parameter integer k5 = 0 from [0:5];
    (*type="instance"*) parameter integer k6 = 0 from [0:5];
    (*type="instance"*) parameter integer k7 = 0 from [0:5];
    (*type="instance"*) parameter integer k8 = 0 from [0:5];
    real m;

    analog function real term;
        input k, a, b, c, d;
        integer k;
        real a, b, c, d;
        begin
            case (k)
                1: term = a - b;
                2: term = abs(a - b);
                3: term = abs(a - min(b, c));
                4: term = abs(a - max(b, c));
                5: term = max(max(a, b), max(c, d)) - min(min(a, b), min(c, d));
                default: term = -1e3;
            endcase
        end
    endfunction

    analog begin
        m = term(k1, V(a1), V(b1), V(c1), V(d1));
        if (k2 > 0) m = max(m, term(k2, V(a2), V(b2), V(c2), V(d2)));
        if (k3 > 0) m = max(m, term(k3, V(a3), V(b3), V(c3), V(d3)));
        if (k4 > 0) m = max(m, term(k4, V(a4), V(b4), V(c4), V(d4)));
        if (k5 > 0) m = max(m, term(k5, V(a5), V(b5), V(c5), V(d5)));
        if (k6 > 0) m = max(m, term(k6, V(a6), V(b6), V(c6), V(d6)));
        if (k7 > 0) m = max(m, term(k7, V(a7), V(b7), V(c7), V(d7)));
        if (k8 > 0) m = max(m, term(k8, V(a8), V(b8), V(c8), V(d8)));
        I(out) <+ V(out) - m;
    end
endmodule
