// ============================================================================
// dco_beh.va   phase-domain model of the LC DCO
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Code line as a level from 0 to 1, smooth about half the supply
`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5 * V(vdd, vss)) / vsmooth)))

module dco_beh_core(outp, outn, coarse, fine, sub, prop, vdd, vss);
    inout outp, outn, vdd, vss;
    input [0:4]  coarse;
    input [0:31] fine;
    input [0:3]  sub;
    input [0:3]  prop;
    electrical outp, outn, vdd, vss;
    electrical [0:4]  coarse;
    electrical [0:31] fine;
    electrical [0:3]  sub;
    electrical [0:3]  prop;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    parameter real f_base       = 4.55e9   from (0:inf);   // Hz, all codes 0
    parameter real coarse_step  = 29.0e6;                  // Hz per coarse LSB
    parameter real coarse_curve = 0.0;                     // Hz per coarse LSB squared
    parameter real fine_step    = 2.0e6;                   // Hz per fine cell
    parameter real sub_step     = 0.125e6;                 // Hz per sub LSB
    parameter real prop_step    = 0.2e6;                   // Hz per prop unit
    parameter real f_min        = 1.0e9    from (0:inf);   // Hz, floor of the sum
    parameter real amp          = 0.8      from (0:inf);   // V, differential peak
    parameter real vcm_offset   = 0.0;                     // V, common mode above vdd
    parameter real sharpness    = 3.0      from (0:inf);
    parameter real phase0       = 0.0;                     // cycles at time 0
    parameter real vsmooth      = 0.02     from (0:inf);   // V
    parameter real landing      = 0.1e-12  from (0:inf);   // s past each crossing

    real coarse_code, fine_count, sub_code, prop_count;
    real freq, phase, next_crossing, wave, vcm;
    genvar i;

    analog begin

        // --------------------------------------------------------------------
        // Codes and frequency
        // --------------------------------------------------------------------
        coarse_code = 0.0;
        for (i = 0; i < 5; i = i + 1)
            coarse_code = coarse_code + (1 << i) * `LEVEL(coarse[i]);

        fine_count = 0.0;
        for (i = 0; i < 32; i = i + 1)
            fine_count = fine_count + `LEVEL(fine[i]);

        sub_code = 0.0;
        for (i = 0; i < 4; i = i + 1)
            sub_code = sub_code + (1 << i) * `LEVEL(sub[i]);

        prop_count = 0.0;
        for (i = 0; i < 4; i = i + 1)
            prop_count = prop_count + `LEVEL(prop[i]);

        freq = f_base + coarse_step * coarse_code + coarse_curve * coarse_code * coarse_code
             + fine_step * fine_count + sub_step * sub_code + prop_step * prop_count;
        freq = max(freq, f_min);

        // --------------------------------------------------------------------
        // Phase in cycles
        // --------------------------------------------------------------------
        // Add the start phase outside idt, because its initial condition
        // holds at the operating point only and the transient starts from 0.
        phase = phase0 + idt(freq, 0.0);

        // Bound the step so that the next time point falls just past the next
        // zero crossing. XSPICE bridges sample only at time points, so this
        // keeps every divider edge within the landing time of the true one.
        // Both crossings are landed although only the rising one clocks div2:
        // a step that ends just short of a crossing is rejected and retried
        // at the bound found there, so with a maximum step just over half a
        // period each half period is one step.
        next_crossing = 0.5 * (floor(2.0 * phase) + 1.0);
        $bound_step((next_crossing - phase) / freq + landing);

        // --------------------------------------------------------------------
        // Differential output
        // --------------------------------------------------------------------
        wave = tanh(sharpness * sin(`M_TWO_PI * phase)) / tanh(sharpness);
        vcm  = V(vdd, vss) + vcm_offset;
        V(outp, vss) <+ vcm + 0.5 * amp * wave;
        V(outn, vss) <+ vcm - 0.5 * amp * wave;

    end
endmodule
