import numpy as np
from scipy import optimize

# physical constants as OpenVAF's constants.vams gives them
K_B = 1.3806503e-23
Q_E = 1.602176462e-19
KELVIN = 273.15
T_R = 27.0 + KELVIN

# unit counts of the core (cells/loubri_core.sp)
UNITS_R0, UNITS_RD, UNITS_RP, UNITS_ROUT = 30.0, 4.0, 6.25, 21.0
DAC_FIXED = 56.0
DAC_BITS = (0.75, 1.5, 3.0, 6.0, 12.0, 24.0)
MIRROR_UNITS = 48.0
CODES = 64
NOMINAL_CODE = 31


class FitError(ValueError):
    """Block results that a fit can't use."""


def _array(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name}: expected a list of numbers")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: not a finite number in {values.tolist()}")
    if size is not None and values.size != size:
        raise FitError(f"{name}: {values.size} values, expected {size}")
    return values


def thermal_voltage(temp_c):
    return K_B * (np.asarray(temp_c, dtype=float) + KELVIN) / Q_E


# BASE-EMITTER VOLTAGE
def vbe(temp_c, vg0, eta, m, vbe_r):
    """VBE(T) = VG0 - (VG0 - VBE(Tr))*T/Tr - (eta - m)*VT*ln(T/Tr)."""
    t = np.asarray(temp_c, dtype=float) + KELVIN
    return vg0 - (vg0 - vbe_r) * t / T_R - (eta - m) * thermal_voltage(temp_c) * np.log(t / T_R)


def current_exponent(temp_c, current):
    """m of a current I ~ T^m, least squares on ln I against ln T."""
    temps = _array("temperatures", temp_c)
    current = _array("currents", current, temps.size)
    if temps.size < 2 or np.any(current <= 0):
        raise FitError("current exponent: two positive currents or more needed")
    slope, _ = np.polyfit(np.log(temps + KELVIN), np.log(current), 1)
    return float(slope)


def fit_eta_vg0(temp_c, vbe_v, current):
    """eta and VG0 from one device's VBE and current at three temperatures, one of them 27 C.

    With the device's own current, VBE(T) - VBE(Tr)*T/Tr - VT*ln(I(T)/I(Tr))
    = VG0*(1 - T/Tr) - eta*VT*ln(T/Tr), linear in VG0 and eta.
    """
    temps = _array("temperatures", temp_c)
    vbe_v = _array("VBE", vbe_v, temps.size)
    current = _array("currents", current, temps.size)
    if temps.size != 3 or np.count_nonzero(np.isclose(temps, T_R - KELVIN)) != 1:
        raise FitError(f"eta and VG0: three temperatures with 27 C among them, got {temps.tolist()}")
    if np.any(current <= 0):
        raise FitError("eta and VG0: currents must be positive")
    r = int(np.flatnonzero(np.isclose(temps, T_R - KELVIN))[0])
    t = temps + KELVIN
    vt = thermal_voltage(temps)
    lhs = vbe_v - vbe_v[r] * t / T_R - vt * np.log(current / current[r])

    def residual(p):
        vg0, eta = p
        return vg0 * (1 - t / T_R) - eta * vt * np.log(t / T_R) - lhs

    solution = optimize.least_squares(residual, x0=[1.2, 4.0], xtol=1e-15, ftol=1e-15, gtol=1e-15)
    vg0, eta = solution.x
    if not solution.success or not (0.8 < vg0 < 1.6 and 0.0 < eta < 10.0):
        raise FitError(f"eta and VG0: no fit in range (VG0 {vg0:g} V, eta {eta:g})")
    return float(eta), float(vg0)


# LOADED CORE
def weights():
    """a1, a2, a3 of VREF = a1*VBE1 + a2*VBE2 + a3*VT*ln(N), from unit counts."""
    return (
        -UNITS_ROUT / UNITS_RD,
        UNITS_ROUT * (1 / UNITS_R0 + 1 / UNITS_RD),
        UNITS_ROUT / UNITS_RP,
    )


def dac_units(code):
    code = int(code)
    if not 0 <= code < CODES:
        raise FitError(f"code {code} outside 0 to {CODES - 1}")
    return DAC_FIXED + sum(w for bit, w in enumerate(DAC_BITS) if (code >> bit) & 1)


def branch_currents(unit_ohm, vref, va, vb, ve1, ptat):
    """Q2's and Q1's emitter currents from node voltages of the loaded core.

    The loop holds V(A) = V(B), so Q2 carries the PTAT current IP = PTAT/RP, as QB does.
    Q1 takes the DAC's share of IM = VREF/Rout and the two Rd currents from A and B.
    """
    unit_ohm = _array("unit resistance", unit_ohm)
    vref, va, vb, ve1, ptat = (_array(n, v, unit_ohm.size) for n, v in
                               (("VREF", vref), ("V(A)", va), ("V(B)", vb), ("V(E1)", ve1), ("PTAT", ptat)))
    i_m = vref / (UNITS_ROUT * unit_ohm)
    i2 = ptat / (UNITS_RP * unit_ohm)
    i1 = dac_units(NOMINAL_CODE) / MIRROR_UNITS * i_m + (va - ve1 + vb - ve1) / (UNITS_RD * unit_ohm)
    return i2, i1


def solve(temp_c, vref, vbe1_v, vbe2_v, ptat, unit_ohm, vb=None):
    """The model's parameters from block results at three temperatures, one of them 27 C.

    eta and VG0 come from VBE2 (Q2's emitter, A) with Q2's own current; m1 and m2 are the
    currents' exponents; N is the loop's PTAT voltage over VT at 27 C; a1, a2 and VBE1(Tr)
    are solved so that the weighted sum gives VREF at the three temperatures, which takes
    in the loading that the unit counts leave out (R1: Q1 takes the Rd currents, the
    emitter-fed devices carry alpha).
    """
    temps = _array("temperatures", temp_c)
    vref, vbe1_v, vbe2_v, ptat, unit_ohm = (_array(n, v, temps.size) for n, v in
                                            (("VREF", vref), ("VBE1", vbe1_v), ("VBE2", vbe2_v),
                                             ("PTAT", ptat), ("unit resistance", unit_ohm)))
    vb = vbe2_v if vb is None else _array("V(B)", vb, temps.size)
    i2, i1 = branch_currents(unit_ohm, vref, vbe2_v, vb, vbe1_v, ptat)
    dac = dac_units(NOMINAL_CODE) / MIRROR_UNITS * vref / (UNITS_ROUT * unit_ohm)
    eta, vg0 = fit_eta_vg0(temps, vbe2_v, i2)
    m1, m2 = current_exponent(temps, i1), current_exponent(temps, i2)
    r = int(np.flatnonzero(np.isclose(temps, T_R - KELVIN))[0])
    vt = thermal_voltage(temps)
    n = float(np.exp(ptat[r] / vt[r]))
    v2 = vbe(temps, vg0, eta, m2, vbe2_v[r])
    a3 = weights()[2]

    # a1, a2 and VBE1(Tr) so that the weighted sum gives VREF at the three temperatures
    def residual(x):
        a1, a2, vbe1r = x
        return a1 * vbe(temps, vg0, eta, m1, vbe1r) + a2 * v2 + a3 * vt * np.log(n) - vref

    start = list(weights()[:2]) + [float(vbe1_v[r])]
    solution = optimize.least_squares(residual, x0=start, xtol=1e-15, ftol=1e-15, gtol=1e-15)
    a1, a2, vbe1r = solution.x
    if not solution.success or np.max(np.abs(residual(solution.x))) > 1e-9:
        raise FitError(f"a1, a2 and VBE1(Tr): no solution (residual {np.max(np.abs(residual(solution.x))):g} V)")
    return {
        "vg0": vg0,
        "eta": eta,
        "m1": m1,
        "m2": m2,
        "vbe1r": float(vbe1r),
        "vbe2r": float(vbe2_v[r]),
        "a1": float(a1),
        "a2": float(a2),
        "a3": a3,
        "ard": weights()[0],
        "n": n,
        "fdac": float(dac[r] / i1[r]),
        "hrd": float(2 / (UNITS_RD * unit_ohm[r] * i1[r])),
    }


# MODEL
def code_shift(v_nominal, ard, temp_c, code, nominal=NOMINAL_CODE, fdac=1.0, hrd=0.0):
    """VREF at a code from VREF at the nominal code.

    The code moves the DAC's share of Q1's current; the DAC follows the loop's current IM,
    so its part scales with VREF; the two Rd currents into E1 fall as VBE1 rises. With
    x the shift of VBE1, fdac the DAC's part of Q1's current and hrd = 2/(Rd*I1) at the
    nominal code: I1/I1n = fdac*share*V/Vn - (fdac - 1) - hrd*x, x = VT*ln(I1/I1n),
    V = Vn + ard*x, where ard = -Rout/Rd is the weight through which IM sees VBE1.
    """
    vt = thermal_voltage(temp_c)
    share = dac_units(code) / dac_units(nominal)
    x = 0.0
    for _ in range(40):
        ratio = fdac * share * (1 + ard * x / v_nominal) - (fdac - 1) - hrd * x
        x = vt * np.log(ratio)
    return v_nominal + ard * x


def vref(temp_c, p, code=NOMINAL_CODE, nominal=NOMINAL_CODE, vos=0.0, gos=0.0):
    """The model's VREF, as model/loubri.va computes it."""
    vt = thermal_voltage(temp_c)
    v1 = vbe(temp_c, p["vg0"], p["eta"], p["m1"], p["vbe1r"])
    v2 = vbe(temp_c, p["vg0"], p["eta"], p["m2"], p["vbe2r"])
    v_nominal = p["a1"] * v1 + p["a2"] * v2 + p["a3"] * vt * np.log(p["n"]) - gos * vos
    return code_shift(v_nominal, p["ard"], temp_c, code, nominal, p["fdac"], p["hrd"])


def pick_code(measured, target, p, temp_c=27.0, nominal=NOMINAL_CODE):
    """The code from one VREF measurement at the nominal code: (code, VREF the model gives each code)."""
    measured = float(_array("measured VREF", [measured])[0])
    target = float(_array("target", [target])[0])
    if measured <= 0 or target <= 0:
        raise FitError("code pick: VREF and target must be positive")
    values = np.array([float(code_shift(measured, p["ard"], temp_c, c, nominal, p["fdac"], p["hrd"])) for c in range(CODES)])
    if not np.all(np.diff(values) < 0):
        raise FitError("code pick: the model's VREF does not fall with the code")
    # the continuous crossing, then the nearer of its two codes
    if not values[-1] <= target <= values[0]:
        return (0 if target > values[0] else CODES - 1), values
    crossing = optimize.brentq(lambda x: np.interp(x, np.arange(CODES), -values) + target, 0, CODES - 1)
    low = int(np.floor(crossing))
    candidates = [c for c in (low, low + 1) if c < CODES]
    return min(candidates, key=lambda c: (abs(values[c] - target), c)), values


def pick_params(measured):
    """The code pick's parameters from the measured VREF and the unit counts alone.

    The Rd currents' part of Q1's current (about 2% of it at the nominal code) is left
    out: fdac = 1, and hrd = 2/(Rd*I1) with I1 the DAC's share of IM = VREF/Rout.
    """
    measured = float(_array("measured VREF", [measured])[0])
    r_i1 = dac_units(NOMINAL_CODE) / MIRROR_UNITS * measured / UNITS_ROUT
    return {"ard": weights()[0], "fdac": 1.0, "hrd": 2 / (UNITS_RD * r_i1)}


def model_card(p, code, name="loubri_va", nominal=NOMINAL_CODE, vos=0.0, gos=0.0):
    keys = ["vg0", "eta", "m1", "m2", "vbe1r", "vbe2r", "a1", "a2", "a3", "ard", "n", "fdac", "hrd"]
    values = " ".join(f"{k}={p[k]:.12g}" for k in keys)
    return f".model {name} loubri_model {values} tr={T_R:.12g} code={int(code)} nominal={int(nominal)} vos={vos:.6g} gos={gos:.6g}"
