// misty-lens receiver, continuous-time model for the long PRBS and acquisition runs

`include "constants.vams"
`include "disciplines.vams"

module misty_lens_receiver(VDD, VSS, INP, INN, OUTP, OUTN);
    inout VDD, VSS, INP, INN, OUTP, OUTN;
    electrical VDD, VSS, INP, INN, OUTP, OUTN;

    // The two poles and la3's output (sense) are carried as voltages, and the offset loop's current as microamperes
    // in volts (loop), so a bench can save each of them as a node.
    electrical first, second, sense, loop;

    // small signal
    parameter real rt = 470e3 from (0:inf);
    parameter real f1 = 900e6 from (0:inf);
    parameter real f2 = 1.6e9 from (0:inf);
    parameter real flf = 0.65e6 from (0:inf);
    parameter real gd = 1.6 from (0:inf);
    parameter real ztia = 11e3 from [0:inf);

    // limiting
    parameter real vs_sat = 0.79 from (0:inf);
    parameter real vo_sat = 0.60 from (0:inf);

    // input errors
    parameter real ioff = 0;
    parameter real inoise = 2.64e-12 from [0:inf);
    parameter real gsup = 0;
    parameter real csup = 0;

    // operating point
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real vin = 1.26;
    parameter real vocm = 1.5;
    parameter real idd = 6.56e-3 from [0:inf);
    parameter real rin = 10 from (0:inf);

    real tau1, tau2, tau_loop, amperes_per_volt;
    real i_inp, i_inn, i_in, i_supply, i_loop, i_sum, vo;

    analog begin
        tau1 = 1 / (2 * `M_PI * f1);
        tau2 = 1 / (2 * `M_PI * f2);
        tau_loop = 1 / (2 * `M_PI * flf);
        amperes_per_volt = 1e-6;

        // inputs held at vin
        i_inp = (V(INP, VSS) - vin) / rin;
        i_inn = (V(INN, VSS) - vin) / rin;
        I(INP, VSS) <+ i_inp;
        I(INN, VSS) <+ i_inn;
        i_in = (i_inp - i_inn) / 2;

        // current summed at the input
        i_supply = gsup * (V(VDD, VSS) - vdd0) + csup * ddt(V(VDD, VSS));
        i_loop = amperes_per_volt * V(loop);
        i_sum = i_in + ioff + i_supply + white_noise(inoise * inoise, "input") - i_loop;

        // two real poles, each equation divided by rt to keep it in amperes
        I(first) <+ (V(first) + tau1 * ddt(V(first))) / rt - i_sum;
        I(second) <+ (V(second) + tau2 * ddt(V(second)) - V(first)) / rt;

        // la3's output, where the offset loop senses
        V(sense) <+ vs_sat * tanh(V(second) / vs_sat);

        // offset loop: tau_loop d(i_loop)/dt = V(sense) / rt
        I(loop) <+ tau_loop * ddt(i_loop) - V(sense) / rt;

        // driver into ideal outputs
        vo = vo_sat * tanh(gd * V(sense) / vo_sat);
        V(OUTP, VSS) <+ vocm + vo / 2;
        V(OUTN, VSS) <+ vocm - vo / 2;
        I(VDD, VSS) <+ idd;
    end
endmodule
