// ============================================================================
// boglet.va  Behavioural model of the Boglet regulator
// ============================================================================
// Parameters come from block simulations at one corner (python3 -m model).
// Continuous time only. Left out: the boost (droop pull-down, release
// bleeder), the start-up circuit and the beta-multiplier's own start, the
// reference's supply dependence, mismatch, noise, the pass array's gate
// charge at other loads than full.

`include "constants.vams"
`include "disciplines.vams"

module boglet(vin, vss, vref, vout, gate, fb);
    inout vin, vss, vref, vout, gate, fb;
    electrical vin, vss, vref, vout, gate, fb;
    electrical mirror;

    // ------------------------------------------------------------ pass array
    parameter real pass_k       = 0.3      from (0:inf);    // A/V^alpha
    parameter real pass_vt      = 0.5;                      // V
    parameter real pass_alpha   = 1.6      from (0:inf);
    parameter real pass_knee    = 0.08     from (0:inf);    // V
    parameter real pass_lambda  = 0.5      from [0:inf);    // 1/V
    parameter real pass_vdsat   = 0.1      from (0:inf);    // V
    parameter real pass_cgs     = 2.6e-12  from [0:inf);
    parameter real pass_cgd     = 0.2e-12  from [0:inf);
    parameter real pass_cdb     = 0.9e-12  from [0:inf);

    // -------------------------------------------------------- sensor and bias
    parameter real sensor_ratio = 594      from (0:inf);
    parameter real tail_floor   = 0.15e-6  from [0:inf);    // A
    parameter real cascode_bias = 0.2e-6   from [0:inf);    // A, from vout
    parameter real cascode_share = 0.5     from [0:inf);
    parameter real bias_current = 2e-6     from [0:inf);    // A, from vin

    // ------------------------------------------------------ error amplifier
    parameter real amp_slope    = 1.4      from (0:inf);
    parameter real amp_ispec    = 1e-6     from (0:inf);    // A
    parameter real amp_va       = 8        from (0:inf);    // V
    parameter real amp_va_vss   = 40       from (0:inf);    // V
    parameter real mirror_vt    = 0.4;                      // V
    parameter real mirror_beta  = 2e-4     from (0:inf);    // A/V^2
    parameter real mirror_tau   = 1.7e-8   from [0:inf);    // s
    parameter real cc           = 5.5e-12  from [0:inf);
    parameter real c_gate       = 0.2e-12  from [0:inf);
    parameter real c_gate_vin   = 0.2e-12;
    parameter real c_fb         = 0.1e-12  from [0:inf);
    parameter real c_fb_vin     = 0.01e-12;
    parameter real c_fb_gate    = 0.05e-12;
    parameter real c_fb_vout    = 0.005e-12;

    // ----------------------------------------------------- divider and output
    parameter real div_top      = 140e3    from (0:inf);
    parameter real div_bottom   = 210e3    from (0:inf);
    parameter real c_out        = 200e-12  from [0:inf);
    parameter real c_detector   = 8e-12;

    // mirror current carried as a voltage across this resistance
    localparam real r_scale = 1e5;

    real vsg, vsd, drive, i_pass, i_sense, i_tail;
    real v_eff, share, i_mirror, vsg_mirror, skew;

    analog begin
        vsg = V(vin, gate);
        vsd = V(vin, vout);

        // pass array
        drive  = pass_knee * ln(1 + exp((vsg - pass_vt) / pass_knee));
        i_pass = pass_k * pow(drive, pass_alpha) * (1 + pass_lambda * vsd) * tanh(vsd / pass_vdsat);
        I(vin, vout)  <+ i_pass;
        I(vin, gate)  <+ pass_cgs * ddt(V(vin, gate));
        I(gate, vout) <+ pass_cgd * ddt(V(gate, vout));
        I(vin, vout)  <+ pass_cdb * ddt(V(vin, vout));

        // gate sensor: the replica sees vsg and, through its cascode, vsd
        i_sense = i_pass / sensor_ratio;
        i_tail  = tail_floor + i_sense;
        I(vout, vss) <+ cascode_bias + cascode_share * i_sense;
        I(vin, vss)  <+ i_sense;
        I(vin, vss)  <+ bias_current;

        // input pair
        v_eff = amp_slope * $vt * (1 + sqrt(1 + i_tail / amp_ispec)) / 2;
        share = 1 / (1 + exp(-V(fb, vref) / v_eff));
        I(vin, vss) <+ i_tail * share;

        // mirror: pole at its diode, output referenced to vin
        I(mirror, vss) <+ V(mirror, vss) / r_scale - i_tail * share;
        I(mirror, vss) <+ ddt(mirror_tau / r_scale * V(mirror, vss));
        i_mirror   = V(mirror, vss) / r_scale;
        vsg_mirror = mirror_vt + sqrt((i_mirror + sqrt(i_mirror * i_mirror + 1e-16)) / mirror_beta);
        skew       = (vsg - vsg_mirror) / amp_va;
        I(vin, gate) <+ i_mirror * (1 + skew);
        I(gate, vss) <+ i_tail * (1 - share) * (1 - skew);
        I(gate, vss) <+ i_tail * V(gate, vss) / amp_va_vss;

        // compensation and node capacitances
        I(gate, vout) <+ cc * ddt(V(gate, vout));
        I(gate, vss)  <+ c_gate * ddt(V(gate, vss));
        I(gate, vin)  <+ c_gate_vin * ddt(V(gate, vin));
        I(fb, vss)    <+ c_fb * ddt(V(fb, vss));
        I(fb, vin)    <+ c_fb_vin * ddt(V(fb, vin));
        I(fb, gate)   <+ c_fb_gate * ddt(V(fb, gate));
        I(fb, vout)   <+ c_fb_vout * ddt(V(fb, vout));

        // divider and output capacitor
        I(vout, fb)  <+ V(vout, fb) / div_top;
        I(fb, vss)   <+ V(fb, vss) / div_bottom;
        I(vout, vss) <+ c_out * ddt(V(vout, vss));
        I(vout, vss) <+ c_detector * ddt(V(vout, vss));
    end
endmodule
