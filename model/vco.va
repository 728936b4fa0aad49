// Behavioural ring oscillator of the loop model
`include "constants.vams"
`include "disciplines.vams"

module gurnard_vco(vctl, band, temp, out, cycles, vss);
    input vctl, band, temp;
    output out, cycles;
    inout vss;
    electrical vctl, band, temp, out, cycles, vss;

    // band ladder and fine path
    parameter real f0 = 2.2e9 from (0:inf);
    parameter real ratio = 1.063 from (0:inf);
    parameter real kvco = 4.0e9;
    parameter real kratio = 1.0 from (0:inf);
    parameter real vl = 0.28;
    parameter real vfine_low = 0.21;
    parameter real vfine_high = 0.49;
    parameter real soft = 5e-3 from (0:inf);

    // temperature
    parameter real tc = -1.0e-3;
    parameter real tnom = 25;

    // A second ladder measured at thot, used where f0_hot is set. The ladder at tnom and this one
    // are interpolated linearly in temperature, so band steps and gain each follow their own
    // measurements.
    parameter real f0_hot = 0 from [0:inf);
    parameter real ratio_hot = 1.063 from (0:inf);
    parameter real kvco_hot = 4.0e9;
    parameter real kratio_hot = 1.0 from (0:inf);
    parameter real thot = 125;

    // output
    parameter real vdd = 0.70;
    parameter real sharpness = 4 from (0:inf);
    parameter real phase0 = -0.25;
    parameter real fmin = 1e8 from (0:inf);
    parameter real divide = 1 from (0:inf);

    // time points a period, or 0 to leave the step to the simulator
    parameter real steps = 0 from [0:inf);
    // lateness of a step that ends on an edge of out, or 0 for no edge steps
    parameter real land = 0 from [0:inf);

    real code, fine, lift, cut, freq, hot, share, half, left;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        code = V(band, vss);

        // The fine path saturates smoothly outside its linear range, as the V-to-I does.
        lift = softplus(V(vctl, vss) - vfine_low, soft);
        cut = softplus(V(vctl, vss) - vfine_high, soft);
        fine = vfine_low + lift - cut;

        freq = f0 * pow(ratio, code) + kvco * pow(kratio, code) * (fine - vl);
        if (f0_hot > 0) begin
            hot = f0_hot * pow(ratio_hot, code) + kvco_hot * pow(kratio_hot, code) * (fine - vl);
            share = (V(temp, vss) - tnom) / (thot - tnom);
            freq = freq + share * (hot - freq);
        end
        freq = freq * (1 + tc * (V(temp, vss) - tnom));
        freq = fmin + softplus(freq - fmin, 1e-3 * fmin);

        // The start phase is added outside idt, since OpenVAF applies idt's initial value at the
        // operating point only and the transient integrates from zero.
        V(cycles, vss) <+ phase0 + idt(freq, 0);
        V(out, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * V(cycles, vss) / divide)));

        // The step follows the frequency in use, so a long run is not held to the fastest band's step.
        if (steps > 0)
            $bound_step(1 / (steps * freq));

        // Each step is bounded to end just past the next edge of out, at the present frequency, so
        // the bridge behind out switches on the edge and not up to a step later. The small lateness
        // keeps the step from stopping just short, where the next step would be a sliver.
        if (land > 0) begin
            half = 0.5 * divide;
            left = half * (floor(V(cycles, vss) / half) + 1) - V(cycles, vss);
            $bound_step(left / freq + land);
        end
    end
endmodule
