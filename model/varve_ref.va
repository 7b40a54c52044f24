// varve_ref: VREF of varve_core against temperature, supply and trim code
// Equations of Zhang et al., "A Nano-Watt MOS-Only Voltage Reference With High-Slope PTAT
// Voltage Generators", section II; model/fit.py holds the same equations and the fit.

`include "constants.vams"
`include "disciplines.vams"

module varve_ref(vdd, vss, vref);
    inout vdd, vss, vref;
    electrical vdd, vss, vref;
    electrical supply;

    // trim code, one instance for each code
    (* type="instance" *) parameter real code = 32 from [0:63];

    // bias loop
    parameter real vctat0 = 0.335 from (0:inf);
    parameter real kctat = -1.25e-3;
    parameter real ctat_curvature = 0;

    // first stage
    parameter real n1 = 1.27 from (0:inf);
    parameter real dvth1 = 0;

    // second stage and the on units' junction leakage
    parameter real n2 = 1.16 from (0:inf);
    parameter real n2_cross = 1.75 from (0:inf);
    parameter real dvth2 = 0;
    parameter real leak = 0 from [0:inf);
    parameter real leak_ea = 1.12 from (0:inf);

    // supply
    parameter real line_gain = 0;
    parameter real pole_hz = 200 from (0:inf);
    parameter real coupling = 0;
    parameter real vdd0 = 1.8 from (0:inf);

    // log arguments fixed by the drawn unit counts
    // first stage: mirror 4:1 in D1/D2 and in D3/D4, seven D5 units against one D6
    localparam real stage1_ratio = 4 * 4 * 7;
    // second stage: mirror 1:4, D3 six units against three of D4, D6 at 0.8 of D5
    localparam real stage2_mirror = 4;
    localparam real stage2_cross_ratio = 4 * 2 * 0.8;
    localparam real d1_base_units = 8;
    localparam real d2_units = 1;
    localparam real t0 = 300.15;
    // CODATA 2018, as model/fit.py has them
    localparam real boltzmann = 1.380649e-23;
    localparam real charge = 1.602176634e-19;

    real kelvin, thermal, on_units, vctat, vgg1, vgg2, leakage, tau, step;

    analog begin
        kelvin = $temperature;
        thermal = boltzmann * kelvin / charge;
        on_units = d1_base_units + code;

        vctat = vctat0 + kctat * (kelvin - t0)
                + ctat_curvature * boltzmann / charge * (kelvin * ln(kelvin / t0) - (kelvin - t0));

        vgg1 = n1 * thermal * ln(stage1_ratio) + dvth1;

        leakage = on_units * leak * exp(leak_ea * charge / boltzmann * (1 / t0 - 1 / kelvin));
        vgg2 = n2 * thermal * ln(stage2_mirror * on_units / d2_units)
               + n2_cross * thermal * ln(stage2_cross_ratio) + dvth2 + leakage;

        // Supply term on an internal node: DC gain and capacitive share about one pole,
        // tau*d(y - coupling*u)/dt + y = line_gain*u with u the supply step from vdd0
        tau = 1 / (2 * `M_PI * pole_hz);
        step = V(vdd, vss) - vdd0;
        I(supply) <+ V(supply) - line_gain * step;
        I(supply) <+ ddt(tau * (V(supply) - coupling * step));

        V(vref, vss) <+ vctat + vgg1 + vgg2 + V(supply);
    end
endmodule
