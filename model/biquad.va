`include "disciplines.vams"

module biquad(inp, inn, outp, outn, range);
    inout inp, inn, outp, outn;
    input range;
    electrical inp, inn, outp, outn, range;
    electrical gp, gn;  // virtual grounds behind the input voltage noise
    electrical v1, v2;  // integrator states, differential volts

    // FILTER, 8 MHZ RANGE
    parameter real rt = 20e3 from (0:inf);      // passband transimpedance, Ohm
    parameter real w0 = 5.0265e7 from (0:inf);  // natural frequency, rad/s (8 MHz)
    parameter real q = 0.707 from (0:inf);

    // FILTER, 16 MHZ RANGE
    parameter real rt_16 = 20e3 from (0:inf);
    parameter real w0_16 = 1.0053e8 from (0:inf);  // rad/s (16 MHz)
    parameter real q_16 = 0.707 from (0:inf);

    // PORTS
    parameter real vdd = 1.8 from (0:inf);      // supply, sets the range pin's threshold
    parameter real vcm = 0.594;                 // input and output common mode, V
    parameter real rin = 10 from (0:inf);       // virtual-ground resistance of each input, Ohm
    parameter real cin = 2.9e-12 from [0:inf);  // first integrator's capacitance, differential, F
    parameter real rin_16 = 10 from (0:inf);
    parameter real cin_16 = 2.9e-12 from [0:inf);
    parameter real rout = 1 from (0:inf);       // output resistance of each side, Ohm

    // NOISE
    parameter real in = 1e-12 from [0:inf);     // white input current, A/rtHz
    parameter real en = 5e-9 from [0:inf);      // input voltage, V/rtHz
    parameter real in_16 = 1e-12 from [0:inf);
    parameter real en_16 = 5e-9 from [0:inf);

    // The states are 1 pF nodes, so their residuals stay in the range of
    // ngspice's current tolerances.
    parameter real cstate = 1e-12 from (0:inf);

    real gain, omega, quality, rvirtual, cfirst, icurrent, evoltage;
    real iin, rseries;

    analog begin
        // RANGE
        // gain, omega and quality stand for rt, w0 and q of the selected range.
        if (V(range) > vdd / 2) begin
            gain = rt_16;
            omega = w0_16;
            quality = q_16;
            rvirtual = rin_16;
            cfirst = cin_16;
            icurrent = in_16;
            evoltage = en_16;
        end else begin
            gain = rt;
            omega = w0;
            quality = q;
            rvirtual = rin;
            cfirst = cin;
            icurrent = in;
            evoltage = en;
        end

        // INPUTS
        // The input voltage noise is a Norton source across a series resistance far
        // below rin. It drives current through every admittance on the input node,
        // the transducer's included, and the virtual grounds pass it to the filter.
        rseries = rvirtual / 1000;
        I(inp, gp) <+ V(inp, gp) / rseries + white_noise(evoltage * evoltage / 2 / (rseries * rseries), "en");
        I(inn, gn) <+ V(inn, gn) / rseries + white_noise(evoltage * evoltage / 2 / (rseries * rseries), "en");
        I(gp) <+ (V(gp) - vcm) / rvirtual + white_noise(2 * icurrent * icurrent, "in");
        I(gn) <+ (V(gn) - vcm) / rvirtual + white_noise(2 * icurrent * icurrent, "in");
        iin = (V(gp) - V(gn)) / (2 * rvirtual);

        // Feedback resistors and the first capacitor load each input node.
        I(inp) <+ 2 * (V(inp) - vcm) / gain + 2 * cfirst * ddt(V(inp));
        I(inn) <+ 2 * (V(inn) - vcm) / gain + 2 * cfirst * ddt(V(inn));

        // INTEGRATORS
        // dv1/dt = w0 (rt iin - v2)
        // dv2/dt = w0 (v1 - v2 / q)
        I(v1) <+ cstate * (ddt(V(v1)) - omega * (gain * iin - V(v2)));
        I(v2) <+ cstate * (ddt(V(v2)) - omega * (V(v1) - V(v2) / quality));

        // OUTPUTS
        I(outp) <+ (V(outp) - vcm - V(v2) / 2) / rout;
        I(outn) <+ (V(outn) - vcm + V(v2) / 2) / rout;
    end
endmodule
