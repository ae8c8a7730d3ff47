// ==============================================================================
// bleepwake.va         receiver chain on the envelope
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module bleepwake_chain(vav, noise, env, bb, cmp, trim4, trim3, trim2, trim1, trim0, search, thren);
    input  vav, noise, trim4, trim3, trim2, trim1, trim0, search, thren;
    output env, bb, cmp;
    electrical vav, noise, env, bb, cmp, trim4, trim3, trim2, trim1, trim0, search, thren;
    electrical det, amp;

    // Front: available port voltage to detector input, 915 MHz
    parameter real front_gain_db = 20.0;

    // Detector: follower slope, share reaching the loaded output, time constants
    parameter real n_ut      = 0.038 from (0:inf);
    parameter real load      = 0.67  from (0:1];
    parameter real tau_det   = 30n   from (0:inf);
    parameter real tau_det_fall = 30n from (0:inf);

    // Baseband amplifier: gain, output swing and knee, pole, stretch
    parameter real gain      = 15.0  from (0:inf);
    parameter real swing     = 0.6   from (0:inf);
    parameter real knee      = 2.0   from (0:inf);
    parameter real tau_bb    = 80n   from (0:inf);
    parameter real stretch   = 0.0;

    // Comparator at its input: the die's trip point at code 16 with SEARCH
    // and THREN low, the trim step, the SEARCH unit that lowers the trip by
    // about half a step, the THREN units that raise it; output rail
    parameter real offset      = 0.0;
    parameter real trim_step   = 4.4m  from (0:inf);
    parameter real search_step = 2.2m  from [0:inf);
    parameter real threshold   = 6.5m  from [0:inf);
    parameter real softness    = 50u   from (0:inf);
    parameter real vdd         = 1.8   from (0:inf);

    // Each stage picks its rising or falling time constant by a tanh of its
    // error, because an analog operator under a condition is not allowed.
    // The baseband's falling one is set so that a falling edge crosses half
    // of its step later than a rising edge by the stretch.
    parameter real blend     = 10u   from (0:inf);
    parameter real c_node    = 1p    from (0:inf);

    real amplitude, x, i0, law, target, linear, tau_fall, tau, trip;
    real shift, tau_shift, code, logic_swing;

    analog begin
        // Front gain
        amplitude = pow(10.0, front_gain_db/20.0) * abs(V(vav));

        // n U_T ln I0 law of the follower, polynomial I0 (Abramowitz and Stegun 9.8.1, 9.8.2)
        x = amplitude / n_ut;
        if (x <= 3.75) begin
            i0 = (x/3.75)*(x/3.75);
            i0 = 1.0 + i0*(3.5156229 + i0*(3.0899424 + i0*(1.2067492
                 + i0*(0.2659732 + i0*(0.0360768 + i0*0.0045813)))));
            law = n_ut * ln(i0);
        end else begin
            i0 = 3.75/x;
            i0 = 0.39894228 + i0*(0.01328592 + i0*(0.00225319 + i0*(-0.00157565
                 + i0*(0.00916281 + i0*(-0.02057706 + i0*(0.02635537
                 + i0*(-0.01647633 + i0*0.00392377)))))));
            law = n_ut * (x - 0.5*ln(x) + ln(i0));
        end

        // Detector output, a rising and a falling time constant
        shift = load * law;
        tau_shift = tau_det_fall + (tau_det - tau_det_fall) * 0.5 * (1.0 + tanh((shift - V(det))/blend));
        I(det) <+ c_node * (V(det) - shift) / tau_shift;
        I(det) <+ ddt(c_node * V(det));
        V(env) <+ V(det);

        // Baseband gain with a knee of the given sharpness into the output swing
        linear = gain * V(env);
        target = linear / pow(1.0 + pow(abs(linear)/swing, knee), 1.0/knee);

        // Baseband pole, slower when falling
        tau_fall = max(tau_bb + stretch/ln(2.0), 0.01*tau_bb);
        tau = tau_fall + (tau_bb - tau_fall) * 0.5 * (1.0 + tanh((target - V(amp))/blend));
        I(amp) <+ c_node * (V(amp) - target) / tau;
        I(amp) <+ ddt(c_node * V(amp));

        // Noise enters at the comparator input, behind the baseband pole
        V(bb) <+ V(amp) + V(noise);

        // Logic inputs read against half the supply
        logic_swing = 0.02 * vdd;
        code = 16.0 * 0.5 * (1.0 + tanh((V(trim4) - 0.5*vdd)/logic_swing))
             +  8.0 * 0.5 * (1.0 + tanh((V(trim3) - 0.5*vdd)/logic_swing))
             +  4.0 * 0.5 * (1.0 + tanh((V(trim2) - 0.5*vdd)/logic_swing))
             +  2.0 * 0.5 * (1.0 + tanh((V(trim1) - 0.5*vdd)/logic_swing))
             +        0.5 * (1.0 + tanh((V(trim0) - 0.5*vdd)/logic_swing));
        trip = offset + trim_step * (code - 16.0)
             - search_step * 0.5 * (1.0 + tanh((V(search) - 0.5*vdd)/logic_swing))
             + threshold * 0.5 * (1.0 + tanh((V(thren) - 0.5*vdd)/logic_swing));
        V(cmp) <+ vdd * 0.5 * (1.0 + tanh((V(bb) - trip)/softness));
    end
endmodule
