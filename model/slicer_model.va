// ==============================================================================
// slicer_model.va    Behavioural model of the data slicer
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module slicer_model(VDD, VSS, X, Y, IREF, OUT);

    inout VDD, VSS, X, Y, IREF, OUT;
    electrical VDD, VSS, X, Y, IREF, OUT;
    electrical YB, M, W1, W2, W3, Z, U;
    branch (M, YB) inductor;

    // X impedance, at 100 kHz and above the servo's band
    parameter real r_x    = 117     exclude 0;
    parameter real l_x    = 9.7e-6  from (0:inf);
    parameter real r_p    = 1.8e3   from (0:inf);

    // Z node and its clamps
    parameter real i_os   = 0;
    parameter real gain_z = 1.0     from (0:inf);
    parameter real t_z    = 7e-9    from [0:inf);
    parameter real c_z    = 1e-12   from (0:inf);
    parameter real v_hi   = 0.92;
    parameter real v_lo   = 0.85;
    parameter real i_clip = 5e-6    from (0:inf);
    parameter real v_soft = 10e-3   from (0:inf);

    // Decision and output
    parameter real v_th   = 0.89;
    parameter real v_wide = 5e-3    from (0:inf);
    parameter real t_out  = 0.5e-9  from (0:inf);
    parameter real r_out  = 200     from (0:inf);

    // Supply and reference pin
    parameter real idd    = 130e-6  from [0:inf);
    parameter real r_ref  = 60e3    from (0:inf);

    real i_x, i_z, i_high, i_low, floor_high, floor_low, decide;

    analog begin

        // X branch to a buffered copy of Y
        V(YB, VSS) <+ V(Y, VSS);
        I(X, M)    <+ V(X, M) / r_x;
        V(inductor) <+ l_x * ddt(I(inductor));
        I(M, YB)   <+ V(M, YB) / r_p;
        i_x = V(X, M) / r_x;

        // Conveyor delay from X to Z, three equal lags of t_z in all
        // W1 to W3 carry currents as volts across one ohm.
        I(W1, VSS) <+ V(W1, VSS) - (i_x - i_os) + t_z / 3 * ddt(V(W1, VSS));
        I(W2, VSS) <+ V(W2, VSS) - V(W1, VSS)   + t_z / 3 * ddt(V(W2, VSS));
        I(W3, VSS) <+ V(W3, VSS) - V(W2, VSS)   + t_z / 3 * ddt(V(W3, VSS));
        i_z = gain_z * V(W3, VSS);

        // Threshold of z_gain
        decide = 0.5 * (1 + tanh((v_th - V(Z, VSS)) / v_wide));

        // Z node and its clamps
        // Current into X, less the offset, pulls Z down. The soft clamps pass
        // i_clip at v_lo and v_hi and e-fold per v_soft. Each falls to zero at
        // v_th, where z_gain turns its follower off, so the toggle point stays
        // at i_os.
        floor_low  = limexp((v_lo - v_th) / v_soft);
        floor_high = limexp((v_th - v_hi) / v_soft);
        i_low  = i_clip * (limexp((v_lo - V(Z, VSS)) / v_soft) - floor_low) / (1 - floor_low) * decide;
        i_high = i_clip * (limexp((V(Z, VSS) - v_hi) / v_soft) - floor_high) / (1 - floor_high) * (1 - decide);
        I(Z, VSS) <+ c_z * ddt(V(Z, VSS)) + i_z - i_low + i_high;

        // First-order output stage
        I(U, VSS) <+ (V(U, VSS) - decide * V(VDD, VSS)) / 1e3 + t_out / 1e3 * ddt(V(U, VSS));
        I(OUT, VSS) <+ (V(OUT, VSS) - V(U, VSS)) / r_out;

        // Supply and reference
        I(VDD, VSS)  <+ idd;
        I(IREF, VSS) <+ V(IREF, VSS) / r_ref;
    end

endmodule
