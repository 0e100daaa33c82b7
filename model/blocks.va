// one block of the chain at one state, as its admittance matrix at the frequency f0 where it was simulated:
// Y = G + j omega C, so each entry is a conductance and a ddt() term, valid at f0 alone
`include "disciplines.vams"

module two_port(p1, p2);
    inout p1, p2;
    electrical p1, p2;
    parameter real g11 = 0;
    parameter real c11 = 0;
    parameter real g12 = 0;
    parameter real c12 = 0;
    parameter real g21 = 0;
    parameter real c21 = 0;
    parameter real g22 = 0;
    parameter real c22 = 0;

    analog begin
        I(p1) <+ g11 * V(p1) + c11 * ddt(V(p1)) + g12 * V(p2) + c12 * ddt(V(p2));
        I(p2) <+ g21 * V(p1) + c21 * ddt(V(p1)) + g22 * V(p2) + c22 * ddt(V(p2));
    end
endmodule

// a block across one node and ground, such as the detector on rfout
module shunt(p, n);
    inout p, n;
    electrical p, n;
    parameter real g = 0;
    parameter real c = 0;

    analog begin
        I(p, n) <+ g * V(p, n) + c * ddt(V(p, n));
    end
endmodule
