// The OTA of rudbioamp as equations.
`include "constants.vams"
`include "disciplines.vams"

module rudbio_ota(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss, integ, rate;

    // SMALL SIGNAL
    parameter real gbw = 2.7e6 from (0:inf);             // gain-bandwidth product (Hz)
    parameter real a0 = 1e4 from (1:inf);                // DC gain at vref
    parameter real vref = 0.8;                           // output level of a0 and vos (V)
    parameter real vos = 0;                              // input offset at vref (V)

    // INPUTS
    parameter real cin_p = 0 from [0:inf);               // capacitance from inp to vss (F)
    parameter real cin_n = 0 from [0:inf);               // same, inn
    parameter real cm_ref = 0.8;                         // input common mode of vos (V)
    parameter real cm_gain = 0;                          // input-referred error per volt of common mode
    parameter real cm_curvature = 0;                     // its change per volt of common mode (1/V)

    // DC GAIN AGAINST OUTPUT LEVEL
    parameter real gain_tilt = 0;                        // relative change of 1/a0 per volt
    parameter real gain_bow = 0;                         // relative change of 1/a0 per volt squared
    parameter real knee_low = -10;                       // output level where the low tail doubles 1/a0 (V)
    parameter real knee_high = 10;                       // same, high side (V)
    parameter real knee_width_low = 0.05 from (0:inf);   // e-fold width of the low tail (V)
    parameter real knee_width_high = 0.05 from (0:inf);

    // SECOND STAGE CURRENT
    parameter real load_error = 0;                       // input-referred error at the rising slew rate (V)

    // LARGE SIGNAL
    parameter real slew_rise = 1e5 from (0:inf);         // V/s
    parameter real slew_fall = 1e5 from (0:inf);         // V/s
    parameter real slew_sharpness = 8 from [2:inf);      // order of the corner between gain and slew
    parameter real out_low = 0;                          // output limits (V)
    parameter real out_high = 1.8;
    parameter real limit_width = 0.01 from (0:inf);      // width of the corner at each limit (V)

    parameter real cint = 1e-12 from (0:inf);            // integrating capacitance, sets only the scale (F)
    parameter real rout = 1e3 from (0:inf);              // output resistance (ohm)

    real gm, i_tail, i_rise, i_fall, vlin;
    real x, level, u, tails, verror, common, cm_error, i_pair, i_in;

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    // Passes i unchanged while it is well under limit, and stops at limit.
    analog function real rate_limit;
        input i, limit, order;
        real i, limit, order;
        begin
            rate_limit = i / pow(1 + pow(i / limit, order), 1 / order);
        end
    endfunction

    analog begin
        // CURRENTS
        gm = `M_TWO_PI * gbw * cint;
        i_rise = slew_rise * cint;
        i_fall = slew_fall * cint;
        i_tail = max(i_rise, i_fall);
        vlin = i_tail / gm;

        // OUTPUT SWING
        // The integrating node holds the output's distance from vref, a thousand times smaller.
        // Newton then starts from the middle of the swing, and the node's tolerance near zero,
        // a microvolt, is a millivolt of output as at the transistors' own nodes. With the
        // distance at full scale, the amplifier's operating point at tt converged only once gmin
        // had been raised a hundredfold.
        x = vref + 1e3 * V(integ, vss);
        level = x - limit_width * softplus((x - out_high) / limit_width)
                  + limit_width * softplus((out_low - x) / limit_width);

        // INPUT-REFERRED ERROR OF THE GAIN STAGES
        // Its slope against the output level is 1/a0, shaped by the tilt and bow and raised by an
        // exponential tail toward each rail.
        u = level - vref;
        tails = knee_width_high * (limexp((level - knee_high) / knee_width_high)
                                   - limexp((vref - knee_high) / knee_width_high))
              - knee_width_low * (limexp((knee_low - level) / knee_width_low)
                                  - limexp((knee_low - vref) / knee_width_low));
        verror = (u + gain_tilt * u * u / 2 + gain_bow * u * u * u / 3 + tails) / a0;

        // SECOND STAGE CURRENT
        // The second stage carries the load's current besides its bias, and the input of a
        // weak-inversion stage bends with the square of that share. The rate node holds the
        // output's slope as a share of the rising slew rate, which the bias current sets.
        I(rate, vss) <+ V(rate, vss) - ddt(level) / slew_rise;
        verror = verror + load_error * V(rate, vss) * V(rate, vss);

        // INPUT STAGE
        // The tail current sets the pair's linear range. The slower direction is limited further
        // on, where the second stage runs out of current.
        I(inp, vss) <+ cin_p * ddt(V(inp, vss));
        I(inn, vss) <+ cin_n * ddt(V(inn, vss));
        common = (V(inp, vss) + V(inn, vss)) / 2 - cm_ref;
        cm_error = cm_gain * common + cm_curvature * common * common / 2;
        i_pair = i_tail * tanh((V(inp, inn) - vos - cm_error) / vlin);
        if (i_pair > 0)
            i_in = rate_limit(i_pair, i_rise, slew_sharpness);
        else
            i_in = -rate_limit(-i_pair, i_fall, slew_sharpness);

        // INTEGRATING NODE
        // The error of the gain stages is drawn from the node as gm times the error, as the
        // second stage loads the first, so the node keeps its conductance when the pair is
        // overdriven. Beyond a limit, gm pulls x back toward the output level, so an overdriven
        // integrator winds up by no more than about vlin.
        I(integ, vss) <+ cint * ddt(x) - i_in + gm * verror + gm * (x - level);

        // OUTPUT
        I(out, vss) <+ (V(out, vss) - level) / rout;
    end
endmodule
