# ============================================================================
# fit.py  Model parameters from block measurements
# ============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

from meas.errors import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(MeasureError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def logistic(x):
    return 1 / (1 + math.exp(-x))


# ----------------------------------------------------------------- pass array
def pass_drive(vsg, vt, knee):
    return knee * np.logaddexp(0, (np.asarray(vsg) - vt) / knee)


def pass_current(params, vsg, vsd):
    drive = pass_drive(vsg, params["pass_vt"], params["pass_knee"])
    return (params["pass_k"] * drive ** params["pass_alpha"]
            * (1 + params["pass_lambda"] * vsd) * np.tanh(vsd / params["pass_vdsat"]))


def fit_pass_vsd(vsd, current, vsd_op):
    # Shape (1 + lambda vsd) tanh(vsd / vdsat) of a vout sweep; match_pass
    # sets lambda again for the conductance at the operating point
    vsd = np.asarray(vsd, float)
    current = np.asarray(current, float)
    keep = (vsd > 0.01) & (current > 0)
    if keep.sum() < 6:
        raise FitError("pass vsd sweep has fewer than 6 usable points")
    vsd, current = vsd[keep], current[keep]

    def residual(x):
        scale, lam, vdsat = x
        return np.log(scale * (1 + lam * vsd) * np.tanh(vsd / vdsat)) - np.log(current)

    result = least_squares(residual, [current.max(), 0.3, 0.1],
                           bounds=([0, 0, 1e-3], [np.inf, 10, 2]))
    if not result.success:
        raise FitError(f"pass vsd fit failed: {result.message}")
    _, lam, vdsat = result.x
    return {"pass_lambda": float(lam), "pass_vdsat": float(vdsat),
            "shape_op": float((1 + lam * vsd_op) * math.tanh(vsd_op / vdsat))}


def fit_pass_vsg(vsg, current, shape_op, low=100e-6, high=15e-3):
    # Saturation law k drive^alpha, drive a softplus of vsg - vt
    vsg = np.asarray(vsg, float)
    current = np.asarray(current, float)
    keep = (current > low) & (current < high)
    if keep.sum() < 8:
        raise FitError("pass vsg sweep has fewer than 8 points between "
                       f"{low:g} and {high:g} A")
    vsg, saturated = vsg[keep], current[keep] / shape_op

    def residual(x):
        k, vt, alpha, knee = x
        return np.log(k * pass_drive(vsg, vt, knee) ** alpha) - np.log(saturated)

    start = [0.2, 0.5, 1.6, 0.08]
    result = least_squares(residual, start,
                           bounds=([0, 0, 0.5, 0.01], [np.inf, 1.2, 3, 0.3]))
    if not result.success:
        raise FitError(f"pass vsg fit failed: {result.message}")
    k, vt, alpha, knee = result.x
    return {"pass_k": float(k), "pass_vt": float(vt),
            "pass_alpha": float(alpha), "pass_knee": float(knee),
            "pass_fit_error_pct": float(100 * np.max(np.abs(np.expm1(result.fun))))}


def match_pass(params, vsg_op, vsd_op, i_op, gm_op, gds_op):
    # k and vt for the measured current and transconductance at the
    # operating point, then lambda for its output conductance
    trial = dict(params)

    def residual(x):
        trial["pass_k"], trial["pass_vt"] = math.exp(x[0]), x[1]
        gm, _ = pass_slopes(trial, vsg_op, vsd_op)
        return [float(pass_current(trial, vsg_op, vsd_op)) / i_op - 1, gm / gm_op - 1]

    result = least_squares(residual, [math.log(params["pass_k"]), params["pass_vt"]])
    if not result.success or max(abs(value) for value in result.fun) > 1e-4:
        raise FitError("pass law cannot meet the current and transconductance "
                       "at the operating point")
    vdsat = trial["pass_vdsat"]
    knee = math.tanh(vsd_op / vdsat)
    relative = gds_op / i_op - (1 - knee ** 2) / (vdsat * knee)
    lam = relative / (1 - relative * vsd_op)
    if not 0 <= lam < 10:
        raise FitError(f"pass output conductance {gds_op:g} S needs lambda {lam:g} 1/V")
    # lambda moves the current by (1 + lambda vsd): take it back out of k
    trial["pass_k"] *= (1 + trial["pass_lambda"] * vsd_op) / (1 + lam * vsd_op)
    trial["pass_lambda"] = lam
    return {name: float(trial[name]) for name in ("pass_k", "pass_vt", "pass_lambda")}


def law_error_pct(params, vsg, current, vsd, low=100e-6, high=15e-3):
    # Worst relative error of the pass law against a gate sweep at vsd
    vsg = np.asarray(vsg, float)
    current = np.asarray(current, float)
    keep = (current > low) & (current < high)
    if not keep.any():
        raise FitError(f"no sweep point between {low:g} and {high:g} A")
    error = pass_current(params, vsg[keep], vsd) / current[keep] - 1
    return float(100 * np.max(np.abs(error)))


def pass_slopes(params, vsg, vsd, step=1e-4):
    gm = (pass_current(params, vsg + step, vsd) - pass_current(params, vsg - step, vsd)) / (2 * step)
    gds = (pass_current(params, vsg, vsd + step) - pass_current(params, vsg, vsd - step)) / (2 * step)
    return float(gm), float(gds)


# --------------------------------------------------------- error amplifier
def fit_transconductance(i_tail, gm, temp_c):
    # v_eff = i_tail / (2 gm) = n UT (1 + sqrt(1 + i_tail / ispec)) / 2, with
    # n from the lightest load and ispec exact at the heaviest
    i_tail = np.asarray(i_tail, float)
    gm = np.asarray(gm, float)
    if len(i_tail) < 2 or np.any(gm <= 0) or np.any(i_tail <= 0):
        raise FitError("transconductance fit needs two or more positive points")
    if np.any(np.diff(i_tail) <= 0):
        raise FitError("tail currents must rise with load")
    v_eff = i_tail / (2 * gm)
    thermal = thermal_voltage(temp_c)

    def model(slope, ispec):
        return slope * thermal * (1 + np.sqrt(1 + i_tail / ispec)) / 2

    slope = v_eff[0] / thermal
    for _ in range(50):
        ratio = 2 * v_eff[-1] / (slope * thermal) - 1
        if ratio <= 1:
            raise FitError("full-load transconductance is above the weak-inversion limit")
        ispec = i_tail[-1] / (ratio ** 2 - 1)
        slope = 2 * v_eff[0] / (thermal * (1 + math.sqrt(1 + i_tail[0] / ispec)))
    error = model(slope, ispec) / v_eff - 1
    if abs(error[0]) > 1e-6 or abs(error[-1]) > 1e-6:
        raise FitError("transconductance fit did not converge")
    return {"amp_slope": float(slope), "amp_ispec": float(ispec),
            "amp_fit_error_pct": float(100 * np.max(np.abs(error)))}


def transconductance_error_pct(params, i_tail, gm, temp_c):
    # Worst relative error of the pair's law against measured points
    error = [2 * effective_voltage(params, tail, temp_c) * value / tail - 1
             for tail, value in zip(i_tail, gm)]
    return float(100 * max(abs(value) for value in error))


def effective_voltage(params, i_tail, temp_c):
    return (params["amp_slope"] * thermal_voltage(temp_c)
            * (1 + math.sqrt(1 + i_tail / params["amp_ispec"])) / 2)


def buffer_current(params, i_sense):
    return params["buf_floor"] + params["buf_share"] * max(i_sense, 0.0)


def amplifier_current(params, point, temp_c):
    # Current from the amplifier into the gate at DC, as the model has it;
    # each buffer sinks its idle current from the gate, and its copy on the
    # diode side adds the same to the mirror
    vsg = point["vin"] - point["gate"]
    vsd = point["vin"] - point["vout"]
    i_sense = float(pass_current(params, vsg, vsd)) / params["sensor_ratio"]
    i_tail = params["tail_floor"] + i_sense
    i_buf = buffer_current(params, i_sense)
    share = logistic((point["fb"] - point["vref"]) / effective_voltage(params, i_tail, temp_c))
    i_mirror = i_tail * share + 2 * i_buf
    vsg_mirror = params["mirror_vt"] + math.sqrt(2 * i_mirror / params["mirror_beta"])
    skew = (vsg - vsg_mirror) / params["amp_va"]
    return (i_mirror * (1 + skew) - i_tail * (1 - share) * (1 - skew) - 2 * i_buf
            - i_tail * point["gate"] / params["amp_va_vss"])


def pin_slopes(params, point, temp_c, step=1e-5):
    # Current into the amplifier's gate pin per volt on each net
    slopes = {}
    for net in ("gate", "vout", "vin", "fb"):
        up, down = dict(point), dict(point)
        up[net] += step
        down[net] -= step
        slopes[net] = -(amplifier_current(params, up, temp_c)
                        - amplifier_current(params, down, temp_c)) / (2 * step)
    return slopes


def fit_output(params, point, y, gm, temp_c, omega):
    # amp_va, mirror_beta, amp_ispec and amp_va_vss so that the amplifier
    # balances at the operating point with the measured transconductance and
    # the gate pin's measured conductances to the gate, vout and vin (Re y,
    # current into the core per volt at 50 kHz); mirror_vt sets the balance
    vsg = point["vin"] - point["gate"]
    vsd = point["vin"] - point["vout"]
    trial = dict(params)

    def solve(x):
        trial["amp_va"], trial["mirror_beta"], trial["amp_ispec"], trial["amp_va_vss"] = np.exp(x)
        i_sense = float(pass_current(trial, vsg, vsd)) / trial["sensor_ratio"]
        i_tail = trial["tail_floor"] + i_sense
        i_buf = buffer_current(trial, i_sense)
        share = logistic((point["fb"] - point["vref"]) / effective_voltage(trial, i_tail, temp_c))
        i_mirror = i_tail * share + 2 * i_buf
        skew = i_tail * (1 - 2 * share + point["gate"] / trial["amp_va_vss"]) / (i_tail + 2 * i_buf)
        trial["mirror_vt"] = (vsg - trial["amp_va"] * skew
                              - math.sqrt(2 * i_mirror / trial["mirror_beta"]))
        return pin_slopes(trial, point, temp_c), share

    scale = sum(abs(y[net].real) for net in ("gate", "vout", "vin"))

    def residual(x):
        slopes, _ = solve(x)
        return [(slopes[net] - y[net].real) / scale for net in ("gate", "vout", "vin")] + \
               [-slopes["fb"] / gm.real - 1]

    start = np.log([8, 2e-4, params["amp_ispec"], 40])
    result = least_squares(residual, start, bounds=(np.log([0.1, 1e-7, 1e-10, 0.1]),
                                                    np.log([1e3, 1, 1, 1e6])))
    miss = max(abs(value) for value in result.fun)
    if not result.success or miss > 0.02:
        raise FitError(f"amplifier output fit missed the gate pin by {100 * miss:.3g} %")
    _, share = solve(result.x)
    # the diode side's share of the pair's signal passes the mirror's pole
    tau = -gm.imag / (gm.real * share * omega) if gm.real > 0 else math.nan
    if not tau >= 0:
        raise FitError(f"mirror pole fit gives time constant {tau:g} s")
    fitted = {name: float(trial[name]) for name in
              ("amp_va", "mirror_beta", "amp_ispec", "amp_va_vss", "mirror_vt")}
    fitted.update({"mirror_tau": float(tau), "share": float(share)})
    return fitted


# ------------------------------------------------------ compensation buffers
def fit_single_pole(omega, y, c_direct=None):
    # y = G0 - j omega c_direct - j omega K / (1 + j omega tau): the current
    # that a buffer conveys into the gate behind a direct coupling; c_direct
    # is fitted too when it is not given
    omega = np.asarray(omega, float)
    y = np.asarray(y, complex)
    scale = np.max(np.abs(y))

    def response(x):
        size, log_tau, conductance = x[:3]
        direct = x[3] if c_direct is None else c_direct * 1e12
        return (conductance * 1e-6 - 1j * omega * direct * 1e-12
                - 1j * omega * size * 1e-12 / (1 + 1j * omega * math.exp(log_tau)))

    def residual(x):
        error = (response(x) - y) / scale
        return np.concatenate([error.real, error.imag])

    start = [1.0, math.log(1 / np.median(omega)), 0.0] + ([0.0] if c_direct is None else [])
    result = least_squares(residual, start)
    miss = float(np.max(np.abs(result.fun)))
    if not result.success or miss > 0.1:
        raise FitError(f"buffer response fits to within {100 * miss:.3g} % only")
    size, log_tau, conductance = result.x[:3]
    if size <= 0:
        raise FitError(f"buffer conveys {size:g} pF, not a positive capacitance")
    return {"size": float(size * 1e-12), "tau": float(math.exp(log_tau)),
            "conductance": float(conductance * 1e-6),
            "direct": float(result.x[3] * 1e-12) if c_direct is None else c_direct,
            "miss": miss}


def buffer_conductance(i_buf, slope, ispec, temp_c):
    # The node's conductance, diode plus common-gate source: (1 + n) gm,
    # gm = sqrt(i Is) (1 - exp(-sqrt(i / Is))) / (n UT)
    level = np.sqrt(np.asarray(i_buf, float) / ispec)
    gm = ispec * level * (1 - np.exp(-level)) / (slope * thermal_voltage(temp_c))
    return (1 + slope) * gm


# The share branch's diode (xp4) carries twice what its mirror (xp5) gives
# the buffers' bias stack.
SHARE_BRANCH = 2


def fit_buffer_share(i_sense, i_rest):
    # i_rest is the supply current without the replica and the pair. The
    # bias stack, both copies and the mirror's output to the gate-side
    # buffers each carry buf_share of the sensed current, and the share
    # branch SHARE_BRANCH times as much. The slope is taken between the two
    # heaviest loads, where the sensed current outweighs the rest of the
    # core's drift.
    i_sense = np.asarray(i_sense, float)
    i_rest = np.asarray(i_rest, float)
    if len(i_sense) < 2 or i_sense[-1] <= i_sense[-2]:
        raise FitError("buffer share needs two loads of rising sensed current")
    share = (i_rest[-1] - i_rest[-2]) / (i_sense[-1] - i_sense[-2]) / (5 + SHARE_BRANCH)
    if not 0 < share < 1:
        raise FitError(f"buffer current share fits to {share:g}")
    return float(share)


def fit_buffer_law(i_sense, tau, share, slope, temp_c, coupling):
    # Floor, specific current and node capacitance so that C / g(i_buf)
    # meets each load's buffer time constant. The node holds at least its
    # coupling capacitor. At a small share the idle current spans only a
    # decade, and C then trades against the specific current below it.
    i_sense = np.asarray(i_sense, float)
    tau = np.asarray(tau, float)
    if len(tau) < 3 or np.any(tau <= 0):
        raise FitError("buffer law needs three or more positive time constants")

    def residual(x):
        floor, ispec, extra = np.exp(x)
        g = buffer_conductance(floor + share * i_sense, slope, ispec, temp_c)
        return np.log(tau) - np.log((coupling + extra) / g)

    result = least_squares(residual, np.log([0.2e-6, 2e-6, 0.3e-12]),
                           bounds=(np.log([1e-9, 1e-9, 1e-16]), np.log([1e-4, 1e-3, 1e-10])))
    miss = float(np.max(np.abs(np.expm1(result.fun))))
    if not result.success or miss > 0.1:
        raise FitError(f"buffer law misses a time constant by {100 * miss:.3g} %")
    floor, ispec, extra = np.exp(result.x)
    return {"buf_floor": float(floor), "buf_ispec": float(ispec),
            "buffer_capacitance": float(coupling + extra), "buf_fit_error_pct": 100 * miss}
