`include "disciplines.vams"
`include "constants.vams"

module nepshaper(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical drop, outp, x, v1, v2;

    // preamplifier
    parameter real cf = 250e-15 from (0:inf);
    parameter real isat = 500e-12 from (0:inf);
    parameter real vsat = 30e-3 from (0:inf);
    parameter real idc = 100e-12 from [0:inf);
    parameter real zout = 7e3 from (0:inf);
    parameter real rin = 1.0 from (0:inf);

    // pole-zero network and differentiator
    parameter real npz = 32 from (0:inf);
    parameter real voff = 0;
    parameter real vslope = 40e-3 from (0:inf);
    parameter real csig = 8e-12 from (0:inf);
    parameter real cvss = 2e-12 from [0:inf);
    parameter real rd = 49e3 from (0:inf);

    // shaper stages
    parameter real gain1 = 2.76 from (0:inf);
    parameter real tau1 = 0.49e-6 from (0:inf);
    parameter real zero1 = 0;
    parameter real gain2 = 4.5 from (0:inf);
    parameter real tau2 = 0.49e-6 from (0:inf);
    parameter real zero2 = 0;

    // output
    parameter real vbase = 0.84;
    parameter real out_min = 0.15;
    parameter real out_max = 1.05;
    parameter real soft = 20e-3 from (0:inf);

    real iin, ireset, vout, low, high;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        // input held at a virtual ground
        I(in, gnd) <+ V(in, gnd) / rin;
        iin = V(in, gnd) / rin;

        // charge on cf, returned by the reset
        ireset = isat * tanh(V(drop, gnd) / vsat);
        I(drop, gnd) <+ ireset - iin - idc + ddt(cf * V(drop, gnd));

        // preamplifier output, -drop behind the closed-loop output impedance
        I(outp, gnd) <+ (V(outp, gnd) + V(drop, gnd)) / zout;

        // cr differentiator; the copies follow the reset's law at their own drop, and x is
        // their source, so their current also falls exponentially as x falls below its rest
        I(outp, x) <+ ddt(csig * V(outp, x));
        I(x, outp) <+ npz * isat * limexp(V(x, gnd) / vslope)
                       * tanh((V(x, outp) + voff) / vsat);
        I(x, gnd) <+ V(x, gnd) / rd + ddt(cvss * V(x, gnd));

        // two integrating stages, each a pole and a zero
        I(v1, gnd) <+ V(v1, gnd) + gain1 * V(x, gnd)
                      + ddt(tau1 * V(v1, gnd) + gain1 * zero1 * V(x, gnd));
        I(v2, gnd) <+ V(v2, gnd) + gain2 * V(v1, gnd)
                      + ddt(tau2 * V(v2, gnd) + gain2 * zero2 * V(v1, gnd));

        // soft limit at both ends of the output swing
        vout = vbase + V(v2, gnd);
        low = out_min + soft * softplus((vout - out_min) / soft);
        high = out_max - soft * softplus((out_max - low) / soft);
        V(out, gnd) <+ high;
    end
endmodule
