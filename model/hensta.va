// Behavioural model of the Hensta DAC for OpenVAF. The code bits set a target
// through the DAC's line weights, each with its own error, then the output
// follows through a slew-limited integrator and a second pole. With the
// integrator's gain wu and the pole at p2, the loop crosses over at fc with a
// phase margin pm: p2 = 2 pi fc tan(pm), wu = 2 pi fc / sin(pm).
// The model has no events, so a bit is read through a smooth threshold.

`include "constants.vams"
`include "disciplines.vams"

module hensta_model(d0, d1, d2, d3, d4, d5, d6, d7, out, vdac);
    inout d0, d1, d2, d3, d4, d5, d6, d7, out, vdac;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, out, vdac;
    electrical ramp, pole;

    // DAC: one unit at VDAC, and each line's error against its weight
    parameter real vunit = 0.65 / 256 from (0:inf);
    parameter real err_b0 = 0, err_b1 = 0, err_b2 = 0, err_b3 = 0, err_b4 = 0;
    parameter real err_t1 = 0, err_t2 = 0, err_t3 = 0, err_t4 = 0;
    parameter real err_t5 = 0, err_t6 = 0, err_t7 = 0;

    // amplifier: closed-loop gain, its error, offset at OUT
    parameter real gain = 4 from (0:inf);
    parameter real gain_err = 0;
    parameter real offset = 0;

    // loop: slew rate in V/s, crossover in Hz, phase margin in degrees
    parameter real slew_rate = 10e6 from (0:inf);
    parameter real fc = 3e6 from (0:inf);
    parameter real pm = 60 from (0:90);

    // logic threshold and the width of its smooth edge
    parameter real vth = 0.9;
    parameter real vedge = 0.02 from (0:inf);

    parameter real rout = 1 from (0:inf);

    real b0, b1, b2, b3, b4, msb;
    real t1, t2, t3, t4, t5, t6, t7;
    real count, target, p2, wu, drive, x, x2, x4;

    analog begin
        // code bits
        b0 = 0.5 * (1 + tanh((V(d0) - vth) / vedge));
        b1 = 0.5 * (1 + tanh((V(d1) - vth) / vedge));
        b2 = 0.5 * (1 + tanh((V(d2) - vth) / vedge));
        b3 = 0.5 * (1 + tanh((V(d3) - vth) / vedge));
        b4 = 0.5 * (1 + tanh((V(d4) - vth) / vedge));
        msb = 0.5 * (1 + tanh((V(d5) - vth) / vedge))
            + 1.0 * (1 + tanh((V(d6) - vth) / vedge))
            + 2.0 * (1 + tanh((V(d7) - vth) / vedge));

        // thermometer lines: line k is on once the three MSBs reach k
        t1 = min(max(msb - 0, 0), 1);
        t2 = min(max(msb - 1, 0), 1);
        t3 = min(max(msb - 2, 0), 1);
        t4 = min(max(msb - 3, 0), 1);
        t5 = min(max(msb - 4, 0), 1);
        t6 = min(max(msb - 5, 0), 1);
        t7 = min(max(msb - 6, 0), 1);

        // DAC
        count = b0 * (1 + err_b0) + 2 * b1 * (1 + err_b1) + 4 * b2 * (1 + err_b2)
              + 8 * b3 * (1 + err_b3) + 16 * b4 * (1 + err_b4)
              + 32 * (t1 * (1 + err_t1) + t2 * (1 + err_t2) + t3 * (1 + err_t3)
                      + t4 * (1 + err_t4) + t5 * (1 + err_t5) + t6 * (1 + err_t6)
                      + t7 * (1 + err_t7));
        V(vdac) <+ vunit * count;
        target = gain * (1 + gain_err) * vunit * count + offset;

        // loop
        p2 = 2 * `M_PI * fc * tan(pm * `M_PI / 180);
        wu = 2 * `M_PI * fc / sin(pm * `M_PI / 180);
        // A tanh limit slewed about 12 % under slew_rate between 20 and 80 % of a
        // full-scale step, so the knee is made sharp with x / (1 + x^8)^(1/8).
        x = wu * (target - V(pole)) / slew_rate;
        x2 = x * x;
        x4 = x2 * x2;
        drive = slew_rate * x / pow(1 + x4 * x4, 0.125);
        I(ramp) <+ ddt(V(ramp)) - drive;
        I(pole) <+ ddt(V(pole)) - p2 * (V(ramp) - V(pole));

        // output, through a small resistance so that the load sets no node
        I(out) <+ (V(out) - V(pole)) / rout;
    end
endmodule
