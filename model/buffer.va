// Behavioural model of the Nouba buffer in observe mode, from BUS to the test pad.

`include "disciplines.vams"
`include "constants.vams"

module nouba_buffer(VDD, VSS, IN, OUT, EN);
    inout VDD, VSS, IN, OUT, EN;
    electrical VDD, VSS, IN, OUT, EN;
    electrical position, velocity;    // state of the second-order response, velocity scaled by 1/w0

    parameter real offset = 0.0 from [-1.0:1.0];        // V
    parameter real gain = 1.0 from (0.0:2.0);
    parameter real rout = 100.0 from (0:inf);           // Ohm, seen at the pad
    parameter real f0 = 10e6 from (0:inf);              // Hz
    parameter real q = 0.7 from (0:inf);
    parameter real gopen = 1e-12 from [0:inf);          // S, left on the output when disabled
    parameter real en_width = 20e-3 from (0:inf);       // V, width of the enable threshold

    real w0, target, response, enabled;

    analog begin
        w0 = `M_TWO_PI * f0;

        // STATIC TRANSFER
        target = offset + gain * V(IN, VSS);

        // SECOND-ORDER RESPONSE
        // position'' / w0^2 + position' / (q w0) + position = target, and
        // response = position + position' / (q w0) puts the zero at q w0.
        I(position, VSS) <+ ddt(V(position, VSS)) / w0 - V(velocity, VSS);
        I(velocity, VSS) <+ ddt(V(velocity, VSS)) / w0 - (target - V(position, VSS) - V(velocity, VSS) / q);
        response = V(position, VSS) + V(velocity, VSS) / q;

        // OUTPUT
        // The enable is a smooth step at half the supply, so the solver sees no corner.
        enabled = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / en_width));
        I(OUT, VSS) <+ enabled * (V(OUT, VSS) - response) / rout + gopen * V(OUT, VSS);
    end
endmodule
