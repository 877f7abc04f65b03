`include "constants.vams"
`include "disciplines.vams"

module vcodiv(vtune, div, mo2, mo3, mo4, ckp, ckn, vdd, vss);
    input vtune;
    output div, mo2, mo3, mo4, ckp, ckn;
    inout vdd, vss;
    electrical vtune, div, mo2, mo3, mo4, ckp, ckn, vdd, vss;
    electrical drift; // phase in cycles gained over the ramp at f0

    // TUNING
    parameter real f0 = 2.9e9 from (0:inf); // Hz at v0
    parameter real v0 = 0.5;
    parameter real kv = 1.45e9; // Hz/V
    parameter real k2 = 0; // Hz/V^2
    parameter real c0 = 0; // phase at t = 0, VCO cycles

    // DIVIDER, PHASES IN VCO CYCLES
    parameter integer n = 29 from [2:inf);
    parameter real divrise = 0;
    parameter real divwidth = 14 from (0:inf);
    parameter real mo2start = 20;
    parameter real mo2width = 2 from (0:inf);
    parameter real mo3start = 20;
    parameter real mo3width = 4 from (0:inf);
    parameter real mo4start = 18;
    parameter real mo4width = 8 from (0:inf);
    parameter real tau = 0.1 from (0:inf); // CMOS edge, VCO cycles
    parameter real divtau = 0.1 from (0:inf); // DIV edge, VCO cycles

    // CLOCK
    parameter real ckphase = 0; // rising differential crossing
    parameter real ckamplitude = 0.3 from (0:inf); // differential peak, V
    parameter real cksharpness = 1 from (0:inf);
    parameter real ckcommon = 2.3; // V above vss

    parameter real rout = 10 from (0:inf);

    real dv, fdev, running, c, level, clock;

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

    analog begin
        // PHASE
        // The node holds only the departure from the f0 ramp, so it stays small and keeps its
        // absolute tolerance. It is held at zero until t > 0, because analysis("static") is not
        // raised in every operating point that ngspice solves through OSDI.
        dv = V(vtune, vss) - v0;
        fdev = kv * dv + k2 * dv * dv;
        running = $abstime > 0;
        I(drift) <+ 1e-12 * ddt(V(drift)) - running * 1e-12 * fdev + (1 - running) * V(drift);
        c = f0 * $abstime + V(drift) + c0;

        // DIVIDER OUTPUTS
        level = V(vdd, vss);
        I(div, vss) <+ (V(div, vss) - level * window(c, divrise, divwidth, n, divtau)) / rout;
        I(mo2, vss) <+ (V(mo2, vss) - level * window(c, mo2start, mo2width, n, tau)) / rout;
        I(mo3, vss) <+ (V(mo3, vss) - level * window(c, mo3start, mo3width, n, tau)) / rout;
        I(mo4, vss) <+ (V(mo4, vss) - level * window(c, mo4start, mo4width, n, tau)) / rout;

        // CLOCK
        clock = ckamplitude * tanh(cksharpness * sin(2 * `M_PI * (c - ckphase))) / tanh(cksharpness);
        I(ckp, vss) <+ (V(ckp, vss) - ckcommon - clock / 2) / rout;
        I(ckn, vss) <+ (V(ckn, vss) - ckcommon + clock / 2) / rout;
    end
endmodule
