`include "disciplines.vams"

module biquad(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical gp, gn;  // virtual grounds behind the input voltage noise
    electrical v1, v2;  // integrator states, differential volts

    // FILTER
    parameter real rt = 20e3 from (0:inf);      // passband transimpedance, Ohm
    parameter real w0 = 5.0265e7 from (0:inf);  // natural frequency, rad/s (8 MHz)
    parameter real q = 0.707 from (0:inf);

    // PORTS
    parameter real vcm = 0.594;                 // input and output common mode, V
    parameter real rin = 10 from (0:inf);       // virtual-ground resistance of each input, Ohm
    parameter real cin = 2.9e-12 from [0:inf);  // first integrator's capacitance, differential, F
    parameter real rout = 1 from (0:inf);       // output resistance of each side, Ohm

    // NOISE
    parameter real in = 1e-12 from [0:inf);     // white input current, A/rtHz
    parameter real en = 5e-9 from [0:inf);      // input voltage, V/rtHz

    // The states are 1 pF nodes, so their residuals stay in the range of
    // ngspice's current tolerances.
    parameter real cstate = 1e-12 from (0:inf);

    real iin, rseries;

    analog begin
        // INPUTS
        // The input voltage noise is a Norton source across a series resistance far
        // below rin. It drives current through every admittance on the input node,
        // the transducer's included, and the virtual grounds pass it to the filter.
        rseries = rin / 1000;
        I(inp, gp) <+ V(inp, gp) / rseries + white_noise(en * en / 2 / (rseries * rseries), "en");
        I(inn, gn) <+ V(inn, gn) / rseries + white_noise(en * en / 2 / (rseries * rseries), "en");
        I(gp) <+ (V(gp) - vcm) / rin + white_noise(2 * in * in, "in");
        I(gn) <+ (V(gn) - vcm) / rin + white_noise(2 * in * in, "in");
        iin = (V(gp) - V(gn)) / (2 * rin);

        // Feedback resistors and the first capacitor load each input node.
        I(inp) <+ 2 * (V(inp) - vcm) / rt + 2 * cin * ddt(V(inp));
        I(inn) <+ 2 * (V(inn) - vcm) / rt + 2 * cin * ddt(V(inn));

        // INTEGRATORS
        // dv1/dt = w0 (rt iin - v2)
        // dv2/dt = w0 (v1 - v2 / q)
        I(v1) <+ cstate * (ddt(V(v1)) - w0 * (rt * iin - V(v2)));
        I(v2) <+ cstate * (ddt(V(v2)) - w0 * (V(v1) - V(v2) / q));

        // OUTPUTS
        I(outp) <+ (V(outp) - vcm - V(v2) / 2) / rout;
        I(outn) <+ (V(outn) - vcm + V(v2) / 2) / rout;
    end
endmodule
