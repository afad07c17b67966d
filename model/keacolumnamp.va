`include "constants.vams"
`include "disciplines.vams"

// OpenVAF is continuous-time only: cross, timer, transition, idtmod and absdelay compile and give
// wrong results, so every switch is a smooth function of a node voltage and every held value a capacitor
module keacolumnamp(vdd, vss, inp, inn, outp, outn, clk, range, ibias);
    inout vdd, vss, inp, inn, outp, outn, clk, range, ibias;
    electrical vdd, vss, inp, inn, outp, outn, clk, range, ibias;
    electrical xp, xn, yp, yn, loadp, loadn, clock, delayed, master, slave, mirror, cascode, miller;

    // capacitor array of a side, and the reset load across the outputs
    parameter real sampling_c = 602e-15 from (0:inf);
    parameter real feedback_c = 150.5e-15 from (0:inf);
    parameter real group_c = 451.6e-15 from (0:inf);
    parameter real reset_load_c = 1.012e-12 from (0:inf);
    parameter real x_c = 20e-15 from [0:inf);
    parameter real y_c = 12e-15 from [0:inf);
    parameter real output_c = 320e-15 from [0:inf);

    // ota input capacitance per side: a part that holds at high frequency, and the pair's gate-drain
    // capacitance times the swing of the mirror gates, which falls above its own pole
    parameter real input_low_c = 205e-15 from [0:inf);
    parameter real input_high_c = 205e-15 from [0:inf);
    parameter real input_extra_low_c = 60e-15 from [0:inf);
    parameter real input_extra_high_c = 120e-15 from [0:inf);
    parameter real input_pole_low = 190e6 from (0:inf);
    parameter real input_pole_high = 77e6 from (0:inf);

    // switches, on resistance at mid-supply; the group switch's changes by group_slope, relative, per volt
    // that the virtual ground sits above mid-supply
    parameter real reset_r = 2e3 from (0:inf);
    parameter real load_r = 400 from (0:inf);
    parameter real group_r = 2e3 from (0:inf);
    parameter real group_slope = 0.3;
    parameter real idle_r = 4e3 from (0:inf);
    parameter real equalize_r = 250 from (0:inf);
    parameter real off_g = 1e-12 from (0:inf);

    // clock, equalizing pulse and range latch
    parameter real clock_delay = 0.5e-9 from (0:inf);
    parameter real clock_edge = 0.05 from (0:inf);
    parameter real equalize_width = 9e-9 from (0:inf);
    parameter real latch_r = 1e3 from (0:inf);
    parameter real latch_c = 20e-15 from (0:inf);

    // ota in each rl state: transconductance of a side per volt of input difference, the pole at the
    // mirror gates and the second one of the output branch, expansion of the output mirror, output current
    // limits and the order of their knee
    parameter real gm_low = 0.6e-3 from (0:inf);
    parameter real gm_high = 1.3e-3 from (0:inf);
    parameter real pole_low = 100e6 from (0:inf);
    parameter real pole_high = 50e6 from (0:inf);
    parameter real second_pole_low = 500e6 from (0:inf);
    parameter real second_pole_high = 500e6 from (0:inf);
    parameter real expansion_low = 0.3 from (0:inf);
    parameter real expansion_high = 0.3 from (0:inf);
    parameter real rise_low = 75e-6 from (0:inf);
    parameter real rise_high = 160e-6 from (0:inf);
    parameter real fall_low = 45e-6 from (0:inf);
    parameter real fall_high = 58e-6 from (0:inf);
    parameter real knee_low = 3 from [1:20];
    parameter real knee_high = 3 from [1:20];
    parameter real quiescent = 60e-6 from [0:inf);
    parameter real cmfb_g = 0.4e-3 from (0:inf);

    // dc transfer, input difference as a polynomial of the output difference within span
    parameter real span = 1.2 from (0:inf);
    parameter real h1_low = 2.2e-4;
    parameter real h2_low = 0;
    parameter real h3_low = 0;
    parameter real h4_low = 0;
    parameter real h5_low = 0;
    parameter real h1_high = 1e-4;
    parameter real h2_high = 0;
    parameter real h3_high = 0;
    parameter real h4_high = 0;
    parameter real h5_high = 0;

    parameter real bias_r = 100e3 from (0:inf);

    real supply, ph1, ph2, equalize, range_level, master_level, g4, rlhigh;
    real gm, pole, second_pole, expansion, rise, fall, knee, input_c, input_extra_c, input_pole, limit;
    real vod, vc, h_low, h_high, slope_low, slope_high, h, u, v, common, drive_p, drive_n;
    real standing;

    analog function real smooth;
        input x;
        real x;
        begin
            smooth = 0.5 * (1 + tanh(x));
        end
    endfunction

    // mirror current of a side from the mirror gate voltage, square law down to the vertex where it is off
    analog function real shaped;
        input v, gm, expansion;
        real v, gm, expansion, w;
        begin
            w = max(v, -0.5 * expansion);
            shaped = gm * w * (1 + w / expansion);
        end
    endfunction

    // output current with a soft knee at the rising and falling limits
    analog function real limited;
        input x, rise, fall, knee;
        real x, rise, fall, knee;
        begin
            if (x > 0)
                limited = x / pow(1 + pow(x / rise, knee), 1 / knee);
            else
                limited = x / pow(1 + pow(-x / fall, knee), 1 / knee);
        end
    endfunction

    analog function real polynomial;
        input x, c1, c2, c3, c4, c5;
        real x, c1, c2, c3, c4, c5;
        begin
            polynomial = x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * c5))));
        end
    endfunction

    analog function real derivative;
        input x, c1, c2, c3, c4, c5;
        real x, c1, c2, c3, c4, c5;
        begin
            derivative = c1 + x * (2 * c2 + x * (3 * c3 + x * (4 * c4 + x * 5 * c5)));
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.5);

        // clock phases with their non-overlap: ph1 ends high on the delayed clock, ph2 starts low
        I(clock, vss) <+ (V(clock, vss) - V(clk, vss)) / 1e3 + ddt(clock_delay / 1e3 * V(clock, vss));
        ph1 = smooth((V(clock, vss) - 0.7 * supply) / clock_edge);
        ph2 = smooth((0.3 * supply - V(clock, vss)) / clock_edge);

        // equalizing pulse, from ph1 rising until a copy of ph1 delayed through an rc crosses half the
        // supply, equalize_width later
        I(delayed, vss) <+ (V(delayed, vss) - supply * ph1) / 1e3
                           + ddt(equalize_width / `M_LN2 / 1e3 * V(delayed, vss));
        equalize = ph1 * smooth((0.5 * supply - V(delayed, vss)) / clock_edge);

        // range latch, master open in ph2, slave in ph1, each driven to the regenerated level before it
        range_level = supply * smooth((V(range, vss) - 0.5 * supply) / clock_edge);
        master_level = supply * smooth((V(master, vss) - 0.5 * supply) / clock_edge);
        I(master, vss) <+ ph2 / latch_r * (V(master, vss) - range_level) + off_g * V(master, vss)
                          + ddt(latch_c * V(master, vss));
        I(slave, vss) <+ ph1 / latch_r * (V(slave, vss) - master_level) + off_g * V(slave, vss)
                         + ddt(latch_c * V(slave, vss));
        g4 = smooth((V(slave, vss) - 0.5 * supply) / clock_edge);
        rlhigh = g4 * ph2;

        // sampling and feedback capacitors, crossed
        I(inp, xp) <+ ddt(sampling_c * V(inp, xp));
        I(inn, xn) <+ ddt(sampling_c * V(inn, xn));
        I(outn, xp) <+ ddt(feedback_c * V(outn, xp));
        I(outp, xn) <+ ddt(feedback_c * V(outp, xn));
        I(xp, vss) <+ ddt(x_c * V(xp, vss));
        I(xn, vss) <+ ddt(x_c * V(xn, vss));

        // switched feedback group, on the virtual ground in gain 1 and tied to its output in gain 4
        I(outn, yp) <+ ddt(group_c * V(outn, yp));
        I(outp, yn) <+ ddt(group_c * V(outp, yn));
        I(yp, xp) <+ ((1 - g4) / (group_r * max(0.2, 1 + group_slope * (V(xp, vss) - 0.5 * V(vdd, vss))))
                      + off_g) * V(yp, xp);
        I(yn, xn) <+ ((1 - g4) / (group_r * max(0.2, 1 + group_slope * (V(xn, vss) - 0.5 * V(vdd, vss))))
                      + off_g) * V(yn, xn);
        I(yp, outn) <+ (g4 / idle_r + off_g) * V(yp, outn);
        I(yn, outp) <+ (g4 / idle_r + off_g) * V(yn, outp);
        I(yp, vss) <+ ddt(y_c * V(yp, vss));
        I(yn, vss) <+ ddt(y_c * V(yn, vss));

        // reset switches and the reset load across the outputs
        I(xp, outn) <+ (ph1 / reset_r + off_g) * V(xp, outn);
        I(xn, outp) <+ (ph1 / reset_r + off_g) * V(xn, outp);
        I(outp, loadp) <+ (ph1 / load_r + off_g) * V(outp, loadp);
        I(outn, loadn) <+ (ph1 / load_r + off_g) * V(outn, loadn);
        I(loadp, loadn) <+ ddt(reset_load_c * V(loadp, loadn));

        // equalizer across the outputs
        I(outp, outn) <+ (equalize / equalize_r + off_g) * V(outp, outn);

        // ota state, blended by the rl select
        gm = gm_low + rlhigh * (gm_high - gm_low);
        pole = pole_low + rlhigh * (pole_high - pole_low);
        second_pole = second_pole_low + rlhigh * (second_pole_high - second_pole_low);
        expansion = expansion_low + rlhigh * (expansion_high - expansion_low);
        rise = rise_low + rlhigh * (rise_high - rise_low);
        fall = fall_low + rlhigh * (fall_high - fall_low);
        knee = knee_low + rlhigh * (knee_high - knee_low);
        input_c = input_low_c + rlhigh * (input_high_c - input_low_c);
        input_extra_c = input_extra_low_c + rlhigh * (input_extra_high_c - input_extra_low_c);
        input_pole = input_pole_low + rlhigh * (input_pole_high - input_pole_low);

        // input capacitance of the pair, differential, normalised to 1 pF at the node that follows the mirror gates
        I(miller, vss) <+ 2 * `M_PI * input_pole * 1e-12 * (V(miller, vss) - V(xp, xn)) + ddt(1e-12 * V(miller, vss));
        I(xp, xn) <+ ddt(0.5 * (input_c * V(xp, xn) + input_extra_c * V(miller, vss)));

        // finite gain: the input difference that holds the output difference, linear beyond span
        vod = V(outp, outn);
        vc = min(max(vod, -span), span);
        h_low = polynomial(vc, h1_low, h2_low, h3_low, h4_low, h5_low);
        h_high = polynomial(vc, h1_high, h2_high, h3_high, h4_high, h5_high);
        slope_low = derivative(vc, h1_low, h2_low, h3_low, h4_low, h5_low);
        slope_high = derivative(vc, h1_high, h2_high, h3_high, h4_high, h5_high);
        h = h_low + rlhigh * (h_high - h_low) + (vod - vc) * (slope_low + rlhigh * (slope_high - slope_low));
        u = V(xp, xn) - h;

        // pair saturation, then the pole at the mirror gates and the second pole, each normalised to 1 pF
        limit = 2 * max(rise, fall) / gm;
        I(mirror, vss) <+ 2 * `M_PI * pole * 1e-12 * (V(mirror, vss) - limit * tanh(u / limit))
                          + ddt(1e-12 * V(mirror, vss));
        I(cascode, vss) <+ 2 * `M_PI * second_pole * 1e-12 * (V(cascode, vss) - V(mirror, vss))
                           + ddt(1e-12 * V(cascode, vss));
        v = V(cascode, vss);

        // output mirrors and the sinks of the cmfb, which holds the output common mode at vdd/2
        drive_p = limited(shaped(v, gm, expansion), rise, fall, knee);
        drive_n = limited(shaped(-v, gm, expansion), rise, fall, knee);
        common = 0.5 * (V(outp, vss) + V(outn, vss)) - 0.5 * V(vdd, vss);
        standing = smooth((V(vdd, vss) - 1.5) / 0.1) * quiescent;
        I(vdd, outp) <+ standing + drive_p;
        I(vdd, outn) <+ standing + drive_n;
        I(outp, vss) <+ standing + cmfb_g * common;
        I(outn, vss) <+ standing + cmfb_g * common;
        I(outp, vss) <+ ddt(output_c * V(outp, vss));
        I(outn, vss) <+ ddt(output_c * V(outn, vss));

        I(ibias, vss) <+ V(ibias, vss) / bias_r;
    end
endmodule
