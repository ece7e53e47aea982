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
    electrical mirror, loop_buffer, supply_buffer, loop_copy, supply_copy;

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
    parameter real tail_floor   = 0.5e-6   from [0:inf);    // A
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
    parameter real cc1          = 3e-12    from [0:inf);
    parameter real c_gate       = 0.2e-12  from [0:inf);
    parameter real c_gate_vin   = 0.2e-12;
    parameter real c_fb         = 0.1e-12  from [0:inf);
    parameter real c_fb_vin     = 0.01e-12;
    parameter real c_fb_gate    = 0.05e-12;
    parameter real c_fb_vout    = 0.005e-12;

    // ------------------------------------------------ compensation buffers
    parameter real buf_floor    = 0.15e-6  from (0:inf);    // A
    parameter real buf_share    = 0.0625   from [0:inf);
    parameter real share_branch = 2        from [0:inf);    // share diode over the stack's part
    parameter real buf_slope    = 1.35     from (0:inf);
    parameter real buf_ispec    = 1.5e-6   from (0:inf);    // A
    parameter real cc2          = 3e-12    from [0:inf);
    parameter real c_buf        = 0.3e-12  from [0:inf);
    parameter real cff          = 6e-12    from [0:inf);
    parameter real c_buf2       = 0.3e-12;

    // ----------------------------------------------------- divider and output
    parameter real div_top      = 140e3    from (0:inf);
    parameter real div_bottom   = 210e3    from (0:inf);
    parameter real c_out        = 200e-12  from [0:inf);
    parameter real c_detector   = 8e-12;
    parameter real c_sense_out  = 0;

    // mirror current carried as a voltage across this resistance
    localparam real r_scale = 1e5;

    real vsg, vsd, drive, i_pass, i_sense, i_tail;
    real v_eff, share, i_mirror, vsg_mirror, skew;
    real i_buf, level, v_diode, v_drive, i_loop_copy, i_supply_copy;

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

        // buffer idle current, a floor plus a share of the sensed current
        i_buf   = buf_floor + buf_share * max(i_sense, 0);
        I(vin, vss) <+ i_buf + share_branch * buf_share * i_sense;

        // input pair
        v_eff = amp_slope * $vt * (1 + sqrt(1 + i_tail / amp_ispec)) / 2;
        share = 1 / (1 + exp(-V(fb, vref) / v_eff));
        I(vin, vss) <+ i_tail * share;

        // current buffers: a diode below each node and a common-gate device
        // from the gate, both at the idle current when the node rests
        level   = 2 * ln(exp(sqrt(i_buf / buf_ispec)) - 1);
        v_diode = buf_slope * $vt * level;
        v_drive = v_diode + $vt * level;
        I(loop_buffer, vss)   <+ buf_ispec * pow(ln(1 + exp(V(loop_buffer, vss) / (2 * buf_slope * $vt))), 2);
        I(gate, loop_buffer)  <+ buf_ispec * pow(ln(1 + exp((v_drive - V(loop_buffer, vss)) / (2 * $vt))), 2);
        I(vout, loop_buffer)  <+ cc2 * ddt(V(vout, loop_buffer));
        I(loop_buffer, vss)   <+ c_buf * ddt(V(loop_buffer, vss));
        I(supply_buffer, vss) <+ buf_ispec * pow(ln(1 + exp(V(supply_buffer, vss) / (2 * buf_slope * $vt))), 2);
        I(gate, supply_buffer) <+ buf_ispec * pow(ln(1 + exp((v_drive - V(supply_buffer, vss)) / (2 * $vt))), 2);
        I(vin, supply_buffer) <+ cff * ddt(V(vin, supply_buffer));
        I(supply_buffer, vss) <+ c_buf2 * ddt(V(supply_buffer, vss));

        // Copies on the diode side. The fitted node capacitance holds the
        // lag of the shared bias node too, so each copy has its buffer's
        // whole capacitance to vss; a change of the sensed current then
        // reaches both sides of the mirror together, as in the blocks.
        i_loop_copy   = buf_ispec * pow(ln(1 + exp((v_drive - V(loop_copy, vss)) / (2 * $vt))), 2);
        i_supply_copy = buf_ispec * pow(ln(1 + exp((v_drive - V(supply_copy, vss)) / (2 * $vt))), 2);
        I(loop_copy, vss)   <+ buf_ispec * pow(ln(1 + exp(V(loop_copy, vss) / (2 * buf_slope * $vt))), 2);
        I(loop_copy, vss)   <+ (cc2 + c_buf) * ddt(V(loop_copy, vss));
        I(vin, loop_copy)   <+ i_loop_copy;
        I(supply_copy, vss) <+ buf_ispec * pow(ln(1 + exp(V(supply_copy, vss) / (2 * buf_slope * $vt))), 2);
        I(supply_copy, vss) <+ (cff + c_buf2) * ddt(V(supply_copy, vss));
        I(vin, supply_copy) <+ i_supply_copy;

        // mirror: pole at its diode, output referenced to vin
        I(mirror, vss) <+ V(mirror, vss) / r_scale - i_tail * share - i_loop_copy - i_supply_copy;
        I(mirror, vss) <+ ddt(mirror_tau / r_scale * V(mirror, vss));
        i_mirror   = V(mirror, vss) / r_scale;
        vsg_mirror = mirror_vt + sqrt((i_mirror + sqrt(i_mirror * i_mirror + 1e-16)) / mirror_beta);
        skew       = (vsg - vsg_mirror) / amp_va;
        I(vin, gate) <+ i_mirror * (1 + skew);
        I(gate, vss) <+ i_tail * (1 - share) * (1 - skew);
        I(gate, vss) <+ i_tail * V(gate, vss) / amp_va_vss;

        // Miller capacitor and node capacitances
        I(gate, vout) <+ cc1 * ddt(V(gate, vout));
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
        I(vout, vss) <+ c_sense_out * ddt(V(vin, gate));
    end
endmodule
