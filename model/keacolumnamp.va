`include "constants.vams"
`include "disciplines.vams"

// OpenVAF is continuous-time only: cross, timer, transition, idtmod and absdelay compile and give
// wrong results, so every switch is a smooth function of a node voltage and every held value a capacitor
module keacolumnamp(vdd, vss, inp, inn, outp, outn, clk, range0, range1, ibias);
    inout vdd, vss, inp, inn, outp, outn, clk, range0, range1, ibias;
    electrical vdd, vss, inp, inn, outp, outn, clk, range0, range1, ibias;
    electrical xp, xn, yp, yn, zp, zn, loadp, loadn, clock, delayed, master4, slave4, master8, slave8;
    electrical mirror, cascode, miller;

    // capacitor array of a side: the fixed feedback unit, the one-unit group of gains 1 and 4 and the
    // six-unit group of gain 1; the coupling of each x to its own feedback output and to the other output;
    // the reset load across the outputs
    parameter real sampling_c = 602e-15 from (0:inf);
    parameter real feedback_c = 75.3e-15 from (0:inf);
    parameter real unit_group_c = 75.3e-15 from (0:inf);
    parameter real group_c = 451.6e-15 from (0:inf);
    parameter real own_coupling_c = 0.2e-15 from [0:inf);
    parameter real other_coupling_c = 0.05e-15 from [0:inf);
    parameter real reset_load_c = 1.012e-12 from (0:inf);
    parameter real x_c = 20e-15 from [0:inf);
    parameter real y_c = 12e-15 from [0:inf);
    parameter real z_c = 8e-15 from [0:inf);
    parameter real output_c = 320e-15 from [0:inf);

    // ota input capacitance per side: a part that holds at high frequency, and the pair's gate-drain
    // capacitance times the swing of the mirror gates, which falls above its own pole
    parameter real input_low_c = 205e-15 from [0:inf);
    parameter real input_high_c = 205e-15 from [0:inf);
    parameter real input_top_c = 205e-15 from [0:inf);
    parameter real input_extra_low_c = 60e-15 from [0:inf);
    parameter real input_extra_high_c = 120e-15 from [0:inf);
    parameter real input_extra_top_c = 160e-15 from [0:inf);
    parameter real input_pole_low = 190e6 from (0:inf);
    parameter real input_pole_high = 77e6 from (0:inf);
    parameter real input_pole_top = 50e6 from (0:inf);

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

    // ota in each rl state (low: reset and gain 1, high: gain-4 amplify, top: gain-8 amplify):
    // transconductance of a side per volt of input difference, the pole at the mirror gates and the second
    // one of the output branch, expansion of the output mirror, output current limits and the order of
    // their knee
    parameter real gm_low = 0.6e-3 from (0:inf);
    parameter real gm_high = 1.3e-3 from (0:inf);
    parameter real gm_top = 2e-3 from (0:inf);
    parameter real pole_low = 100e6 from (0:inf);
    parameter real pole_high = 50e6 from (0:inf);
    parameter real pole_top = 35e6 from (0:inf);
    parameter real second_pole_low = 500e6 from (0:inf);
    parameter real second_pole_high = 500e6 from (0:inf);
    parameter real second_pole_top = 500e6 from (0:inf);
    parameter real expansion_low = 0.3 from (0:inf);
    parameter real expansion_high = 0.3 from (0:inf);
    parameter real expansion_top = 0.3 from (0:inf);
    parameter real rise_low = 75e-6 from (0:inf);
    parameter real rise_high = 160e-6 from (0:inf);
    parameter real rise_top = 200e-6 from (0:inf);
    parameter real fall_low = 45e-6 from (0:inf);
    parameter real fall_high = 58e-6 from (0:inf);
    parameter real fall_top = 60e-6 from (0:inf);
    parameter real knee_low = 3 from [1:20];
    parameter real knee_high = 3 from [1:20];
    parameter real knee_top = 3 from [1:20];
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
    parameter real h1_top = 0.7e-4;
    parameter real h2_top = 0;
    parameter real h3_top = 0;
    parameter real h4_top = 0;
    parameter real h5_top = 0;

    parameter real bias_r = 100e3 from (0:inf);

    real supply, ph1, ph2, equalize, code0, code1, bit4_level, bit8_level, master4_level, master8_level;
    real bit4, bit8, rl4, rl8, series_p, series_n;
    real gm, pole, second_pole, expansion, rise, fall, knee, input_c, input_extra_c, input_pole, limit;
    real vod, vc, h_low, h_high, h_top, slope_low, slope_high, slope_top, h, u, v, common, drive_p, drive_n;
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

    // a figure of the ota in the three rl states: rl4 moves it from low to high, rl8 on from high to top
    analog function real blend;
        input low, high, top, rl4, rl8;
        real low, high, top, rl4, rl8;
        begin
            blend = low + rl4 * (high - low) + rl8 * (top - high);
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

        // range latch: bit4 is range0 or range1 (gains 4 and 8), bit8 is range1 (gain 8); each bit has a
        // master open in ph2 and a slave open in ph1, each driven to the regenerated level before it
        code0 = smooth((V(range0, vss) - 0.5 * supply) / clock_edge);
        code1 = smooth((V(range1, vss) - 0.5 * supply) / clock_edge);
        bit4_level = supply * (1 - (1 - code0) * (1 - code1));
        bit8_level = supply * code1;
        master4_level = supply * smooth((V(master4, vss) - 0.5 * supply) / clock_edge);
        master8_level = supply * smooth((V(master8, vss) - 0.5 * supply) / clock_edge);
        I(master4, vss) <+ ph2 / latch_r * (V(master4, vss) - bit4_level) + off_g * V(master4, vss)
                           + ddt(latch_c * V(master4, vss));
        I(slave4, vss) <+ ph1 / latch_r * (V(slave4, vss) - master4_level) + off_g * V(slave4, vss)
                          + ddt(latch_c * V(slave4, vss));
        I(master8, vss) <+ ph2 / latch_r * (V(master8, vss) - bit8_level) + off_g * V(master8, vss)
                           + ddt(latch_c * V(master8, vss));
        I(slave8, vss) <+ ph1 / latch_r * (V(slave8, vss) - master8_level) + off_g * V(slave8, vss)
                          + ddt(latch_c * V(slave8, vss));
        bit4 = smooth((V(slave4, vss) - 0.5 * supply) / clock_edge);
        bit8 = smooth((V(slave8, vss) - 0.5 * supply) / clock_edge);

        // rl selects: each upper segment only in amplify, as in the top cell
        rl4 = bit4 * ph2;
        rl8 = bit8 * ph2;

        // sampling and fixed feedback capacitors, crossed, and the coupling of x to both outputs
        I(inp, xp) <+ ddt(sampling_c * V(inp, xp));
        I(inn, xn) <+ ddt(sampling_c * V(inn, xn));
        I(outn, xp) <+ ddt((feedback_c + own_coupling_c) * V(outn, xp));
        I(outp, xn) <+ ddt((feedback_c + own_coupling_c) * V(outp, xn));
        I(outp, xp) <+ ddt(other_coupling_c * V(outp, xp));
        I(outn, xn) <+ ddt(other_coupling_c * V(outn, xn));
        I(xp, vss) <+ ddt(x_c * V(xp, vss));
        I(xn, vss) <+ ddt(x_c * V(xn, vss));

        // switched feedback groups, each on the virtual ground in use and tied to its output when idle:
        // the six-unit group in gain 1 only, the one-unit group in gains 1 and 4; a series switch's
        // conductance when on follows its side's virtual ground, the same for both groups
        series_p = 1 / (group_r * max(0.2, 1 + group_slope * (V(xp, vss) - 0.5 * V(vdd, vss))));
        series_n = 1 / (group_r * max(0.2, 1 + group_slope * (V(xn, vss) - 0.5 * V(vdd, vss))));
        I(outn, yp) <+ ddt(group_c * V(outn, yp));
        I(outp, yn) <+ ddt(group_c * V(outp, yn));
        I(yp, xp) <+ ((1 - bit4) * series_p + off_g) * V(yp, xp);
        I(yn, xn) <+ ((1 - bit4) * series_n + off_g) * V(yn, xn);
        I(yp, outn) <+ (bit4 / idle_r + off_g) * V(yp, outn);
        I(yn, outp) <+ (bit4 / idle_r + off_g) * V(yn, outp);
        I(yp, vss) <+ ddt(y_c * V(yp, vss));
        I(yn, vss) <+ ddt(y_c * V(yn, vss));
        I(outn, zp) <+ ddt(unit_group_c * V(outn, zp));
        I(outp, zn) <+ ddt(unit_group_c * V(outp, zn));
        I(zp, xp) <+ ((1 - bit8) * series_p + off_g) * V(zp, xp);
        I(zn, xn) <+ ((1 - bit8) * series_n + off_g) * V(zn, xn);
        I(zp, outn) <+ (bit8 / idle_r + off_g) * V(zp, outn);
        I(zn, outp) <+ (bit8 / idle_r + off_g) * V(zn, outp);
        I(zp, vss) <+ ddt(z_c * V(zp, vss));
        I(zn, vss) <+ ddt(z_c * V(zn, vss));

        // reset switches and the reset load across the outputs
        I(xp, outn) <+ (ph1 / reset_r + off_g) * V(xp, outn);
        I(xn, outp) <+ (ph1 / reset_r + off_g) * V(xn, outp);
        I(outp, loadp) <+ (ph1 / load_r + off_g) * V(outp, loadp);
        I(outn, loadn) <+ (ph1 / load_r + off_g) * V(outn, loadn);
        I(loadp, loadn) <+ ddt(reset_load_c * V(loadp, loadn));

        // equalizer across the outputs
        I(outp, outn) <+ (equalize / equalize_r + off_g) * V(outp, outn);

        // ota state, blended by the rl selects
        gm = blend(gm_low, gm_high, gm_top, rl4, rl8);
        pole = blend(pole_low, pole_high, pole_top, rl4, rl8);
        second_pole = blend(second_pole_low, second_pole_high, second_pole_top, rl4, rl8);
        expansion = blend(expansion_low, expansion_high, expansion_top, rl4, rl8);
        rise = blend(rise_low, rise_high, rise_top, rl4, rl8);
        fall = blend(fall_low, fall_high, fall_top, rl4, rl8);
        knee = blend(knee_low, knee_high, knee_top, rl4, rl8);
        input_c = blend(input_low_c, input_high_c, input_top_c, rl4, rl8);
        input_extra_c = blend(input_extra_low_c, input_extra_high_c, input_extra_top_c, rl4, rl8);
        input_pole = blend(input_pole_low, input_pole_high, input_pole_top, rl4, rl8);

        // input capacitance of the pair, differential, normalised to 1 pF at the node that follows the mirror gates
        I(miller, vss) <+ 2 * `M_PI * input_pole * 1e-12 * (V(miller, vss) - V(xp, xn)) + ddt(1e-12 * V(miller, vss));
        I(xp, xn) <+ ddt(0.5 * (input_c * V(xp, xn) + input_extra_c * V(miller, vss)));

        // finite gain: the input difference that holds the output difference, linear beyond span
        vod = V(outp, outn);
        vc = min(max(vod, -span), span);
        h_low = polynomial(vc, h1_low, h2_low, h3_low, h4_low, h5_low);
        h_high = polynomial(vc, h1_high, h2_high, h3_high, h4_high, h5_high);
        h_top = polynomial(vc, h1_top, h2_top, h3_top, h4_top, h5_top);
        slope_low = derivative(vc, h1_low, h2_low, h3_low, h4_low, h5_low);
        slope_high = derivative(vc, h1_high, h2_high, h3_high, h4_high, h5_high);
        slope_top = derivative(vc, h1_top, h2_top, h3_top, h4_top, h5_top);
        h = blend(h_low, h_high, h_top, rl4, rl8) + (vod - vc) * blend(slope_low, slope_high, slope_top, rl4, rl8);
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
