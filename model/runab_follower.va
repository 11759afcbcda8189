`include "constants.vams"
`include "disciplines.vams"

module runab_follower(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical first, second;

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

    // gm1 against the input common mode
    parameter real vcm0 = 0.9;
    parameter real k2 = 0;
    parameter real k3 = 0;

    real vcm, gm, i1, v2;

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
        // the common mode moves the pair's gm through its tail and body, which the loop leaves in place
        vcm = V(inp) - vcm0;
        gm = gm1 * (1 + k2 * vcm + k3 * vcm * vcm);

        i1 = imax * tanh(gm * V(inp, inn) / imax);
        I(first) <+ V(first) / r1 + c1 * ddt(V(first)) - i1;

        I(second) <+ g2 * (V(second) - V(first)) + g2 / (2 * `M_PI * f2) * ddt(V(second));

        v2 = V(second);
        V(out) <+ v2 - vsoft * softplus((v2 - vmax) / vsoft) + vsoft * softplus((vmin - v2) / vsoft);
    end
endmodule
