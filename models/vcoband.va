`include "constants.vams"
`include "disciplines.vams"

module vcoband(vtune, b2, b1, b0, div, p2, p3, vdd, vss);
    input vtune, b2, b1, b0;
    output div, p2, p3;
    inout vdd, vss;
    electrical vtune, b2, b1, b0, div, p2, p3, vdd, vss;
    electrical drift; // VCO cycles gained over the ramp at fnominal

    // TUNING PER BAND
    // Frequency at v0 (Hz), slope (Hz/V) and half the curvature (Hz/V^2).
    parameter real f0 = 2.0e9 from (0:inf);
    parameter real f1 = 2.2e9 from (0:inf);
    parameter real f2 = 2.4e9 from (0:inf);
    parameter real f3 = 2.6e9 from (0:inf);
    parameter real f4 = 2.8e9 from (0:inf);
    parameter real f5 = 3.1e9 from (0:inf);
    parameter real f6 = 3.5e9 from (0:inf);
    parameter real f7 = 3.9e9 from (0:inf);
    parameter real s0 = 1e9;
    parameter real s1 = 1e9;
    parameter real s2 = 1e9;
    parameter real s3 = 1e9;
    parameter real s4 = 1e9;
    parameter real s5 = 1e9;
    parameter real s6 = 1e9;
    parameter real s7 = 1e9;
    parameter real q0 = 0;
    parameter real q1 = 0;
    parameter real q2 = 0;
    parameter real q3 = 0;
    parameter real q4 = 0;
    parameter real q5 = 0;
    parameter real q6 = 0;
    parameter real q7 = 0;
    parameter real v0 = 0.5;
    parameter real vspan = 0.4 from (0:inf); // the curve is held flat beyond v0 +- vspan
    parameter real bitwidth = 0.03 from (0:inf); // V, band bit threshold softness

    // DIVIDER AND FILTER GATES, PHASES IN VCO CYCLES AFTER THE DIV RISE
    parameter integer n = 29 from [16:31];
    parameter real fnominal = 2.9e9 from (0:inf);
    parameter real c0 = 0; // phase at t = 0, VCO cycles
    parameter real divwidth = 14 from (0:inf);
    parameter real p2start = 10;
    parameter real p2width = 10 from (0:inf);
    parameter real p3start = 20;
    parameter real p3width = 2 from (0:inf);
    parameter real tau = 0.1 from (0:inf); // CMOS edge, VCO cycles

    parameter real rout = 10 from (0:inf);

    real dv, level, half, h2, h1, h0, w, f, running, c;

    // Works on the shorter of the high and low intervals, so that the cosine stays close to
    // linear over the edges even for pulses that last nearly a whole period.
    analog function real window;
        input phase, start, width, period, rise;
        real phase, start, width, period, rise;
        real span, centre, angle, x, sense;
        begin
            span = width;
            centre = start + width / 2;
            sense = 1;
            if (width > period / 2) begin
                span = period - width;
                centre = start + width + span / 2;
                sense = -1;
            end
            angle = `M_PI * span / period;
            x = (cos(2 * `M_PI * (phase - centre) / period) - cos(angle))
                / (2 * `M_PI / period * sin(angle));
            window = 0.5 * (1 + sense * tanh(x / rise));
        end
    endfunction

    analog function real curve;
        input fc, slope, bend, d;
        real fc, slope, bend, d;
        begin
            curve = fc + slope * d + bend * d * d;
        end
    endfunction

    analog begin
        // BAND
        // Every band's curve is weighted by how far its code is set, so a band change is a
        // smooth step of a few ps that follows the bridge edges.
        level = V(vdd, vss);
        half = level / 2;
        h2 = 0.5 * (1 + tanh((V(b2, vss) - half) / bitwidth));
        h1 = 0.5 * (1 + tanh((V(b1, vss) - half) / bitwidth));
        h0 = 0.5 * (1 + tanh((V(b0, vss) - half) / bitwidth));
        dv = min(max(V(vtune, vss) - v0, -vspan), vspan);
        f = (1 - h2) * (1 - h1) * (1 - h0) * curve(f0, s0, q0, dv)
            + (1 - h2) * (1 - h1) * h0 * curve(f1, s1, q1, dv)
            + (1 - h2) * h1 * (1 - h0) * curve(f2, s2, q2, dv)
            + (1 - h2) * h1 * h0 * curve(f3, s3, q3, dv)
            + h2 * (1 - h1) * (1 - h0) * curve(f4, s4, q4, dv)
            + h2 * (1 - h1) * h0 * curve(f5, s5, q5, dv)
            + h2 * h1 * (1 - h0) * curve(f6, s6, q6, dv)
            + h2 * h1 * h0 * curve(f7, s7, q7, dv);

        // PHASE
        // As in the loop bench's oscillator, the node holds only the departure from a fixed
        // ramp and is held at zero while $abstime is zero.
        running = $abstime > 0;
        I(drift) <+ 1e-12 * ddt(V(drift)) - running * 1e-12 * (f - fnominal) + (1 - running) * V(drift);
        c = fnominal * $abstime + V(drift) + c0;

        // DIVIDER OUTPUT AND GATES
        I(div, vss) <+ (V(div, vss) - level * window(c, 0, divwidth, n, tau)) / rout;
        I(p2, vss) <+ (V(p2, vss) - level * window(c, p2start, p2width, n, tau)) / rout;
        I(p3, vss) <+ (V(p3, vss) - level * window(c, p3start, p3width, n, tau)) / rout;
    end
endmodule
