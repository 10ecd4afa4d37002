// Ring oscillator of the behavioural loop: a bounded quadrature phase state
`include "disciplines.vams"
`include "constants.vams"

module ring(vctrl, band, temperature, out);
    input vctrl, band, temperature;
    output out;
    electrical vctrl, band, temperature, out;
    electrical x, y;

    // frequency fit, ln f = c0 + c1 u + c2 u^2 + c3 u^3 with u = vctrl - v0
    parameter real v0 = 1.0;
    parameter real c0 = 20.5;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real vmin = 0.7;
    parameter real vmax = 1.6;

    // band and temperature
    parameter real band0 = 0.0;
    parameter real band_step = 0.0;
    parameter real temp0 = 27.0;
    parameter real temp_coefficient = 0.0;

    // amplitude hold and start-up
    parameter real tau = 1e-9;
    parameter real kick = 1.0;

    real u, frequency, omega, restore;

    analog begin
        u = min(max(V(vctrl), vmin), vmax) - v0;
        frequency = exp(c0 + u * (c1 + u * (c2 + u * c3)) - (V(band) - band0) * band_step
                        + temp_coefficient * (V(temperature) - temp0));
        omega = `M_TWO_PI * frequency;
        restore = (1.0 - V(x) * V(x) - V(y) * V(y)) / tau;

        // The state starts at rest, so a kick that dies away within a few tau sets it turning.
        I(x) <+ ddt(V(x)) + omega * V(y) - restore * V(x) - kick / tau * exp(-$abstime / tau);
        I(y) <+ ddt(V(y)) - omega * V(x) - restore * V(y);
        V(out) <+ V(x);
    end
endmodule
