// ============================================================================
// amidra.va -- AMIDRA behavioural model, both ranges
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module amidra_va(vdd, vss, ibias, rng, inp, inn, out, en, cha, chb);

    inout vdd, vss, ibias, rng, inp, inn, out, en, cha, chb;
    electrical vdd, vss, ibias, rng, inp, inn, out, en, cha, chb;
    electrical drive;

    // ------------------------------------------------------------------------
    // Parameters, fast range (RNG high)
    // ------------------------------------------------------------------------

    parameter real iq_fast    = 105e-6  from (0:inf);    // quiescent supply current (A)
    parameter real gm_fast    = 1.07e-3 from (0:inf);    // small-signal transconductance (S)
    parameter real beta_fast  = 27e-3   from [0:inf);    // class AB square-law term (A/V^2)
    parameter real isrc_fast  = 466e-6  from (0:inf);    // largest sourced current (A)
    parameter real isnk_fast  = 406e-6  from (0:inf);    // largest sunk current (A)
    parameter real rout_fast  = 3e6     from (0:inf);    // output resistance (Ohm)
    parameter real cout_fast  = 7.5e-12 from (0:inf);    // output capacitance (F)
    parameter real fp2_fast   = 32e6    from (0:inf);    // non-dominant pole (Hz)
    parameter real irel_fast  = 100e-6  from (0:inf);    // falling current that doubles fp2 (A)
    parameter real ksrc_fast  = 1.0     from [0:inf);    // supply overhead per sourced ampere
    parameter real ksnk_fast  = 1.0     from [0:inf);    // supply overhead per sunk ampere
    parameter real iq_off_fast = 2e-9   from [0:inf);    // supply current with EN low (A)

    // ------------------------------------------------------------------------
    // Parameters, low-power range (RNG low)
    // ------------------------------------------------------------------------

    parameter real iq_lp      = 13.4e-6 from (0:inf);
    parameter real gm_lp      = 0.165e-3 from (0:inf);
    parameter real beta_lp    = 23e-3   from [0:inf);
    parameter real isrc_lp    = 272e-6  from (0:inf);
    parameter real isnk_lp    = 227e-6  from (0:inf);
    parameter real rout_lp    = 20e6    from (0:inf);
    parameter real cout_lp    = 7.5e-12 from (0:inf);
    parameter real fp2_lp     = 4e6     from (0:inf);
    parameter real irel_lp    = 20e-6   from (0:inf);
    parameter real ksrc_lp    = 1.0     from [0:inf);
    parameter real ksnk_lp    = 1.0     from [0:inf);
    parameter real iq_off_lp  = 2e-9    from [0:inf);

    // ------------------------------------------------------------------------
    // Parameters, both ranges
    // ------------------------------------------------------------------------

    parameter real vos        = 0.0     from (-0.1:0.1); // input offset in phase A (V)
    parameter real ibias_nom  = 1e-6    from (0:inf);    // reference current characterised (A)
    parameter real vbias_nom  = 0.6     from (0:inf);    // IBIAS pin voltage at ibias_nom (V)
    parameter real vrng_slope = 0.02    from (0:inf);    // width of the range transition (V)
    parameter real vrail      = 0.1     from (0:inf);    // output headroom to either rail (V)
    parameter real rclamp     = 5e3     from (0:inf);    // IBIAS pin to VSS with EN low (Ohm)
    parameter real rleak      = 1e12    from (0:inf);    // OUT to VSS with EN low (Ohm)

    real sel, on, scale, supply, iq_off;
    real phase_a, phase_b, closed, polarity;
    real iq, gm, beta, isrc, isnk, rout, cout, tau2, irel, ksrc, ksnk;
    real vin, ilag, imag, falling, isource, isink;
    real target, excess;

    // ------------------------------------------------------------------------
    // Output current law
    // ------------------------------------------------------------------------

    // small-signal gm plus the square-law boost of the class AB stage,
    // limited smoothly to the largest sourced and sunk currents
    analog function real law;
        input v, gm, beta, isrc, isnk;
        real v, gm, beta, isrc, isnk, raw;
        begin
            raw = gm * v + beta * v * abs(v);
            if (raw > 0.0)
                law = isrc * tanh(raw / isrc);
            else
                law = isnk * tanh(raw / isnk);
        end
    endfunction

    analog begin

        // Range select, enable and bias scale
        // The reference pin is a linear load that draws ibias_nom at
        // vbias_nom, and with EN low a clamp to VSS. Every current of the
        // model scales with the reference and with EN, so the buffer is
        // dead with IBIAS open, as the transistors are.
        sel    = 1.0 / (1.0 + limexp(-(V(rng, vss) - 0.5 * V(vdd, vss)) / vrng_slope));
        on     = 1.0 / (1.0 + limexp(-(V(en, vss) - 0.5 * V(vdd, vss)) / vrng_slope));
        I(ibias, vss) <+ V(ibias, vss) * (on * ibias_nom / vbias_nom + (1.0 - on) / rclamp);
        scale  = on * max(V(ibias, vss), 0.0) / vbias_nom;
        iq_off = iq_off_lp + sel * (iq_off_fast - iq_off_lp);

        // Chopper phases
        // vos takes the sign of the closed phase. In the dead time between
        // phases the output stage and rout carry no current, while the
        // quiescent supply current runs on.
        phase_a  = 1.0 / (1.0 + limexp(-(V(cha, vss) - 0.5 * V(vdd, vss)) / vrng_slope));
        phase_b  = 1.0 / (1.0 + limexp(-(V(chb, vss) - 0.5 * V(vdd, vss)) / vrng_slope));
        closed   = phase_a + phase_b - phase_a * phase_b;
        polarity = phase_a - phase_b;

        iq     = scale * (iq_lp   + sel * (iq_fast   - iq_lp));
        gm     = scale * (gm_lp   + sel * (gm_fast   - gm_lp));
        beta   = scale * (beta_lp + sel * (beta_fast - beta_lp));
        isrc   = scale * (isrc_lp + sel * (isrc_fast - isrc_lp)) + 1e-12;
        isnk   = scale * (isnk_lp + sel * (isnk_fast - isnk_lp)) + 1e-12;
        rout   = rout_lp + sel * (rout_fast - rout_lp);
        cout   = cout_lp + sel * (cout_fast - cout_lp);
        tau2   = 1.0 / (`M_TWO_PI * (fp2_lp + sel * (fp2_fast - fp2_lp)));
        irel   = scale * (irel_lp + sel * (irel_fast - irel_lp)) + 1e-6;
        ksrc   = ksrc_lp + sel * (ksrc_fast - ksrc_lp);
        ksnk   = ksnk_lp + sel * (ksnk_fast - ksnk_lp);

        // Non-dominant pole
        // The differential input reaches the output stage through tau2, as
        // the node drive. In the open-loop pulse run the transistors' output
        // current collapses faster than it builds up, so while the drive
        // carries more current than its target the pole rises by that
        // current over irel. irel keeps a floor of 1 uA, the rounding of
        // that current, because with EN low it would fall to nothing and
        // shrink tau2 a millionfold, which held ngspice in femtosecond steps.
        vin     = V(inp, inn) - polarity * vos;
        target  = law(vin, gm, beta, isrc, isnk);
        ilag    = law(V(drive), gm, beta, isrc, isnk);
        imag    = sqrt(ilag * ilag + 1e-14);
        falling = 0.5 * (1.0 + tanh((imag - sqrt(target * target + 1e-14)) / 5e-6));
        excess  = falling * sqrt(ilag * ilag + 1e-12) / irel;
        I(drive) <+ (V(drive) - vin) * (1.0 + excess);
        I(drive) <+ tau2 * ddt(V(drive));

        // Split into source and sink halves
        // Each half fades out within vrail of its rail, with EN low and with
        // both chopper phases open. The split and the test for a falling
        // current are rounded over 0.1 uA, because with a 1 nA corner at zero
        // current one fitted card held the time step near 6 ps while the
        // buffer sat at rest.
        isource = on * closed * 0.5 * (imag + ilag) * tanh(max(V(vdd, out), 0.0) / vrail);
        isink   = on * closed * 0.5 * (imag - ilag) * tanh(max(V(out, vss), 0.0) / vrail);

        // Output node
        // rout against mid-supply sets the DC gain gm * rout. With EN low or
        // in the dead time OUT floats, and rleak only defines its operating
        // point.
        I(vdd, out) <+ isource;
        I(out, vss) <+ isink;
        I(out, vss) <+ on * closed * (V(out, vss) - 0.5 * V(vdd, vss)) / rout;
        I(out, vss) <+ V(out, vss) / rleak;
        I(out, vss) <+ cout * ddt(V(out, vss));

        // Supply current
        // quiescent current plus the class AB overhead that each sourced
        // or sunk ampere draws from VDD, and the leakage with EN low
        supply = tanh(max(V(vdd, vss), 0.0) / vrail);
        I(vdd, vss) <+ supply * (iq + (1.0 - on) * iq_off) + ksrc * isource + ksnk * isink;
    end

endmodule
