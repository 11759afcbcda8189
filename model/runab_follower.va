`include "constants.vams"
`include "disciplines.vams"

module runab_follower(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical first, second, tail;

    // transconductor and first pole
    parameter real gm1 = 524u from (0:inf);
    parameter real imax = 73u from (0:inf);
    parameter real r1 = 15.6M from (0:inf);
    parameter real c1 = 1.95p from (0:inf);

    // second pole, g2 only scales the node's current
    parameter real f2 = 107M from (0:inf);
    parameter real g2 = 1m from (0:inf);

    // output swing
    parameter real vmin = 20m;
    parameter real vmax = 3.29;
    parameter real vsoft = 25m from (0:inf);

    // tail current against the input common mode, and the tail node's capacitance
    parameter real vcm0 = 0.9;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real ctail = 0 from [0:inf);

    // input error against the common mode squared, whose HD2 the loop leaves flat in frequency
    parameter real e2 = 0;

    // limit shape, from the tanh of a pair in weak inversion (0) towards a square-law pair (5/24);
    // below 0 it lumps the cubic of the stages after the pair into the limit
    parameter real a3 = 0 from (-1:inf);

    real common, vcm, itail, drive, i1, v2;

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
        // the tail node follows the common mode through the pair's sources
        common = (V(inp) + V(inn)) / 2;
        I(tail) <+ 2 * gm1 * (V(tail) - common) + ctail * ddt(V(tail));

        // the common mode moves the tail source's current and the pair's body, which the loop leaves
        // in place, and the pair gets what the tail node does not take
        vcm = common - vcm0;
        itail = imax * (1 + k2 * vcm + k3 * vcm * vcm) - 2 * gm1 * (common - V(tail));

        // the cubic term of the pair's limit is a3 - 1/3 of the drive's cube
        drive = gm1 * (V(inp, inn) + e2 * vcm * vcm) / imax;
        i1 = itail * tanh(drive + a3 * drive * drive * drive);
        I(first) <+ V(first) / r1 + c1 * ddt(V(first)) - i1;

        I(second) <+ g2 * (V(second) - V(first)) + g2 / (2 * `M_PI * f2) * ddt(V(second));

        v2 = V(second);
        V(out) <+ v2 - vsoft * softplus((v2 - vmax) / vsoft) + vsoft * softplus((vmin - v2) / vsoft);
    end
endmodule
