// -----------------------------------------------------------------------------
// kitref2t.va  Behavioural model of the kitref2t reference
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module kitref2t(VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, VREF, EN_ADC, VREF_ADC);
    inout VDD, VSS, VREF, VREF_ADC;
    input EN, TRIM0, TRIM1, TRIM2, TRIM3, EN_ADC;
    electrical VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, VREF, EN_ADC, VREF_ADC;

    // core
    parameter real V0     = 0.25   from (0:inf);    // V, code 0 at T0 and 1.8 V
    parameter real a1     = 0.0;                    // V/K
    parameter real a2     = 0.0;                    // V/K^2
    parameter real n      = 1.2    from (0:inf);    // effective slope factor
    parameter real r      = 0.25   from (0:inf);    // trim unit over M2's fixed width
    parameter real T0     = 300.15 from (0:inf);    // K

    // supply
    parameter real S_line = 0.0;                    // V/V, DC slope about 1.8 V
    parameter real H_rip  = 0.0;                    // V/V, ripple gain at DC, signed
    parameter real f_rip  = 100.0  from (0:inf);    // Hz, pole of the PSRR

    // ADC output, VREF_ADC - VREF
    parameter real Vos    = 0.0;                    // V, at T0
    parameter real Vos_tc = 0.0;                    // V/K

    // outputs
    parameter real Rout   = 1e3    from (0:inf);    // ohm

    real vdd, T, code, on, on_adc, vref;

    analog begin
        vdd = V(VDD, VSS);
        T   = $temperature;

        // pins by level
        code = 0;
        if (V(TRIM0, VSS) > vdd / 2) code = code + 1;
        if (V(TRIM1, VSS) > vdd / 2) code = code + 2;
        if (V(TRIM2, VSS) > vdd / 2) code = code + 4;
        if (V(TRIM3, VSS) > vdd / 2) code = code + 8;
        on = (V(EN, VSS) > vdd / 2) ? 1.0 : 0.0;
        on_adc = (V(EN_ADC, VSS) > vdd / 2) ? on : 0.0;

        // VREF
        vref = V0 + a1 * (T - T0) + a2 * (T - T0) * (T - T0)
             - n * `P_K / `P_Q * T * ln(1 + code * r)
             + S_line * (vdd - 1.8);

        // The rejection falls from its DC value above f_rip, so the ripple
        // gain rises as H_rip * (1 + s / (2 pi f_rip)).
        vref = vref + H_rip * ddt(vdd) / (2 * `M_PI * f_rip);

        I(VREF, VSS) <+ (V(VREF, VSS) - on * vref) / Rout;
        I(VREF_ADC, VSS) <+ (V(VREF_ADC, VSS) - on_adc * (vref + Vos + Vos_tc * (T - T0))) / Rout;
    end
endmodule
