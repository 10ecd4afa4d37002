// Ring oscillator of the behavioural loop: a bounded quadrature phase state
`include "disciplines.vams"
`include "constants.vams"

module ring(vctrl, band, temperature, inj, shift, out);
    input vctrl, band, temperature, inj, shift;
    output out;
    electrical vctrl, band, temperature, inj, shift, out;
    electrical x, y;

    // frequency fit, ln f = c0 + c1 u + c2 u^2 + c3 u^3 with u = vctrl - v0
    parameter real v0 = 1.0;
    parameter real c0 = 20.5;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real vmin = 0.7;
    parameter real vmax = 1.6;

    // band and temperature, ln f falls by band_step a band and moves by (t1 + t1v u) dT + t2 dT^2
    parameter real band0 = 0.0;
    parameter real band_step = 0.0;
    parameter real temp0 = 27.0;
    parameter real t1 = 0.0;
    parameter real t1v = 0.0;
    parameter real t2 = 0.0;

    // ring cycles a turn of the state, 8 when the state stands for the divided clock
    parameter integer ratio = 1 from [1:64];

    // injection phase response, ring radians per pulse of unit height and the given area
    parameter real area = 1e-10 from (0:inf);
    parameter real p0 = 0.0;
    parameter real a1 = 0.0;
    parameter real b1 = 0.0;
    parameter real a2 = 0.0;
    parameter real b2 = 0.0;
    parameter real a3 = 0.0;
    parameter real b3 = 0.0;
    parameter real a4 = 0.0;
    parameter real b4 = 0.0;

    // amplitude hold, start-up, output edge and time step
    parameter real tau = 1e-9;
    parameter real kick = 1.0;
    parameter real sharp = 30.0;
    parameter real steps = 20.0;
    parameter real edge_steps = 2000.0;

    real angle, u, dtemp, frequency, omega, restore, norm, c, s, zr, zi, wr, wi, pr, qi, response, period, step;
    integer k;

    analog begin
        u = min(max(V(vctrl), vmin), vmax) - v0;
        dtemp = V(temperature) - temp0;
        frequency = exp(c0 + u * (c1 + u * (c2 + u * c3)) - (V(band) - band0) * band_step
                        + (t1 + t1v * u) * dtemp + t2 * dtemp * dtemp);

        // ring phase as the unit phasor of the state raised to the ratio
        norm = sqrt(V(x) * V(x) + V(y) * V(y) + 1e-6);
        c = V(x) / norm;
        s = V(y) / norm;
        zr = 1.0;
        zi = 0.0;
        for (k = 0; k < ratio; k = k + 1) begin
            pr = zr * c - zi * s;
            zi = zr * s + zi * c;
            zr = pr;
        end

        // phase response as a Fourier series in the ring phase
        response = p0 + a1 * zr + b1 * zi;
        wr = zr * zr - zi * zi;
        wi = 2.0 * zr * zi;
        response = response + a2 * wr + b2 * wi;
        pr = wr * zr - wi * zi;
        qi = wr * zi + wi * zr;
        response = response + a3 * pr + b3 * qi;
        response = response + a4 * (wr * wr - wi * wi) + b4 * 2.0 * wr * wi;

        omega = (`M_TWO_PI * frequency + V(inj) * response / area + ddt(V(shift))) / ratio;
        restore = (1.0 - V(x) * V(x) - V(y) * V(y)) / tau;

        // The state starts at rest, so a kick that dies away within a few tau sets it turning.
        I(x) <+ ddt(V(x)) + omega * V(y) - restore * V(x) - kick / tau * exp(-$abstime / tau);
        I(y) <+ ddt(V(y)) - omega * V(x) - restore * V(y);
        V(out) <+ tanh(sharp * s);

        // Steps that cover 80% of the way to the rising output edge as it comes near, down to a fine step, since a step
        // bound only acts from the next point on.
        period = ratio / frequency;
        step = period / steps;
        angle = atan2(s, c);
        if (angle < 0.0 && angle > -`M_PI / 2.0)
            step = min(step, max(period / edge_steps, -0.8 * angle * period / `M_TWO_PI));
        if (V(inj) > 1e-3)
            step = min(step, area / 4.0);
        $bound_step(step);
    end
endmodule
