"""Sescap's model: DC error, its own small-signal loop, output noise and load-step undershoot.

Each effect is one function, with its equation in its docstring. The symbols are the
datasheet's (Sescap datasheet, section "Model"):

    Vref     reference at the amplifier's ref input (1.0 V)
    beta     divider ratio fb / vout (5/6)
    Vos      amplifier's input-referred offset, fb - ref at balance
    A0       the amplifier's and pass device's DC gain from fb to vout (A0 beta = T at DC)
    Rdiv     the divider's total resistance
    CL       rail capacitance at the corner (100 pF of cap_cmim on the bench)
    Cc       Miller capacitor, vout to gz;  Cz, Rz   zero network, gz to gate (in parallel)
    Cgg      pass device's whole gate capacitance;  Cgd  the drain's charge at the gate;
    Cdg      the gate's charge at the drain (MOS capacitances are not reciprocal)
    Ip(vg, vout)            pass device's drain current
    Iea(vg, vd, vhp)        amplifier's current into the gate: vd = fb - ref, vhp the boost node
    alpha, tau_hp           the boost network: vhp - vhp_rest = alpha * high-pass(vout), tau_hp
    tau_ea                  the amplifier's delay: its inputs reach its output stage through one pole
    T(f)                    loop gain at the pass gate: the model's own (`loop_gain`), from
                            the blocks' slopes at the rest point; the loop bench measures it
    gm_ea, go_ea            the amplifier's dIea/dvd and -dIea/dvg at the rest point
    gm_p, gds_p             the pass device's -dIp/dvg and -dIp/dvout at the rest point

The parameters come from block benches at the same corner (sescap/model_bench.py);
this module holds only equations and fits, and runs no simulator.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import control as ct
import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq, least_squares, minimize_scalar

K_BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A fit or a solution that failed; the bench prints no figure from it."""


# --------------------------------------------------------------------------- DC error

def dc_vout(vref: float, vos: float, beta: float, i_load: float = 0.0,
            r_out_ol: float = 0.0, loop_gain_dc: float = np.inf) -> float:
    """Output voltage at DC.

        vout = (Vref + Vos) / beta  -  I_load * Rout_ol / (1 + A0 beta ...)

    written as vout = (Vref + Vos) / beta - I_load * r_out_ol / (1 + T0), with
    r_out_ol the open-loop output resistance and T0 the loop's DC gain: the load
    regulation through the loop's DC gain. With T0 infinite the load term is zero.
    """
    vout = (vref + vos) / beta
    if np.isfinite(loop_gain_dc):
        vout -= i_load * r_out_ol / (1.0 + loop_gain_dc)
    return float(vout)


def dc_spread(vref: float, beta: float, sigma_vos: float, sigma_beta: float) -> float:
    """Standard deviation of vout from the offset and the divider's ratio, independent.

        sigma_vout^2 = (sigma_Vos / beta)^2 + ((Vref + Vos) sigma_beta / beta^2)^2

    from vout = (Vref + Vos) / beta, to first order in each (Vos << Vref taken in the
    second term as Vref).
    """
    return float(np.hypot(sigma_vos / beta, vref * sigma_beta / beta ** 2))


# --------------------------------------------------------------------------- noise

def noise_to_output(f: np.ndarray, t_loop: np.ndarray, beta: float) -> np.ndarray:
    """|H(f)|^2, the power gain from a noise source at the amplifier's input to vout.

        H(f) = (1 / beta) * T(f) / (1 + T(f))

    A source in series with fb (the amplifier's input-referred noise, the divider's
    noise at fb, the reference's resistor at ref) reaches vout as the closed loop
    carries a change of ref: 1/beta inside the loop's bandwidth, falling past it.
    T is the model's own loop gain (`loop_gain`), held as python-control
    frequency-response data; the closed loop is control's feedback of T around a unity
    return path.
    """
    f = np.asarray(f, dtype=float)
    loop = ct.frd(np.asarray(t_loop, dtype=complex), 2 * np.pi * f)
    closed = ct.feedback(loop, 1) * (1.0 / beta)
    return np.abs(np.squeeze(closed.frdata)) ** 2


def thermal_density(r_ohm: float, temp_c: float) -> float:
    """Thermal noise of a resistor, V^2/Hz:  S = 4 k T R."""
    return 4.0 * K_BOLTZMANN * (temp_c + 273.15) * r_ohm


def integrate_noise(f: np.ndarray, s_v2: np.ndarray, f_lo: float = 100.0,
                    f_hi: float = 100e3) -> float:
    """RMS of a noise density over a band:  v_rms = sqrt( integral_f_lo^f_hi S(f) df ).

    S in V^2/Hz on the frequencies f (increasing, covering the band). The integral is
    taken on a log grid, S interpolated linearly in log S over log f (exact for a
    power-law density), with the trapezoid rule on each interval.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_v2, dtype=float)
    if f.ndim != 1 or f.size != s.size or f.size < 2:
        raise ModelError("the noise density needs matching frequency and density vectors")
    if np.any(np.diff(f) <= 0):
        raise ModelError("the noise density's frequencies must increase")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ModelError(f"the density covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_lo:g} to {f_hi:g} Hz")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise ModelError("the noise density must be finite and positive")
    grid = np.geomspace(f_lo, f_hi, 2001)
    s_grid = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    return float(np.sqrt(np.trapezoid(s_grid, grid)))


# --------------------------------------------------------------------------- blocks

@dataclass
class PassDevice:
    """The pass PMOS: Ip(vg, vout) on a grid, and its capacitances against vg."""

    vg: np.ndarray
    vd: np.ndarray
    i_d: np.ndarray          # [vd, vg], A out of the drain into vout
    cap_vg: np.ndarray
    cgg: np.ndarray
    cgd: np.ndarray
    cdg: np.ndarray
    _ip: RegularGridInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        self._ip = RegularGridInterpolator((self.vd, self.vg), self.i_d, bounds_error=False,
                                           fill_value=None)

    def current(self, vg: float, vout: float) -> float:
        """Ip(vg, vout), linear between grid points (extrapolated past them)."""
        return float(self._ip((vout, vg)))

    def caps(self, vg: float) -> tuple[float, float, float]:
        """(Cgg, Cgd, Cdg) at the gate level vg."""
        return (float(np.interp(vg, self.cap_vg, self.cgg)),
                float(np.interp(vg, self.cap_vg, self.cgd)),
                float(np.interp(vg, self.cap_vg, self.cdg)))


@dataclass
class Amplifier:
    """The amplifier with its boost: Iea(vg, vd, vhp) into the gate, on a grid."""

    vo: np.ndarray
    vd: np.ndarray
    vhp: np.ndarray
    i_out: np.ndarray        # [vo, vd, vhp], A into the gate
    _f: RegularGridInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        self._f = RegularGridInterpolator((self.vo, self.vd, self.vhp), self.i_out,
                                          bounds_error=False, fill_value=None)

    def current(self, vg: float, vd: float, vhp: float) -> float:
        """Iea at (vg, vd, vhp); vd and vhp held to the table's span (the amplifier's
        current has reached its ceiling at the table's edges), vg extrapolated."""
        vd = min(max(vd, self.vd[0]), self.vd[-1])
        vhp = min(max(vhp, self.vhp[0]), self.vhp[-1])
        return float(self._f((vg, vd, vhp)))


@dataclass
class Regulator:
    """Every parameter of the load-step model at one corner."""

    vref: float
    beta: float
    r_div: float
    c_load: float
    cc: float
    cz: float
    rz: float
    alpha_hp: float
    tau_hp: float
    vhp_rest: float
    tau_ea: float
    pas: PassDevice
    amp: Amplifier


# --------------------------------------------------------------------------- fits

def fit_highpass(f: np.ndarray, h: np.ndarray, f_lo: float = 1e3, f_hi: float = 30e6) -> tuple[float, float]:
    """alpha and tau of a first-order high-pass  H(s) = alpha s tau / (1 + s tau),
    least squares on the complex H over f_lo to f_hi (relative error at each point)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    m = (f >= f_lo) & (f <= f_hi)
    if m.sum() < 10:
        raise ModelError("too few points to fit the boost network's high-pass")
    f, h = f[m], h[m]
    k = int(np.argmax(np.abs(h)))
    a0 = float(np.abs(h[k]))
    half = np.flatnonzero(np.abs(h) >= a0 / np.sqrt(2))
    tau0 = 1.0 / (2 * np.pi * f[half[0]])

    def resid(p):
        a, lt = p
        s = 2j * np.pi * f * np.exp(lt)
        e = (a * s / (1 + s) - h) / np.abs(h)
        return np.r_[e.real, e.imag]

    sol = least_squares(resid, [a0, np.log(tau0)])
    if not sol.success:
        raise ModelError(f"the high-pass fit did not converge: {sol.message}")
    return float(sol.x[0]), float(np.exp(sol.x[1]))


def first_order_lag(t: np.ndarray, u: np.ndarray, tau: float) -> np.ndarray:
    """y with tau dy/dt = u - y, y(t0) = u(t0), exact for u linear between samples."""
    y = np.empty_like(u, dtype=float)
    y[0] = u[0]
    for k in range(1, len(t)):
        dt = t[k] - t[k - 1]
        a = np.exp(-dt / tau)
        slope = (u[k] - u[k - 1]) / dt
        # exact response to a ramp input over the step
        y[k] = u[k] - slope * tau + (y[k - 1] - u[k - 1] + slope * tau) * a
    return y


def fit_amplifier_delay(t: np.ndarray, i_tran: np.ndarray, vhp: np.ndarray, static,
                        t0: float, t1: float) -> float:
    """tau_ea: the one pole through which the amplifier's inputs reach its output stage,
    fitted to a transistor transient over [t0, t1] by least squares.

        tau_ea dvhp_l/dt = vhp - vhp_l,    i = Iea(vhp_l)

    static(vhp_l) is the amplifier's table along the bench's other inputs; vhp(t) and
    i_tran(t) are the transistors' boost node and output current.
    """
    m = (t >= t0) & (t <= t1)
    if m.sum() < 20:
        raise ModelError("too few points to fit the amplifier's delay")
    tt, it, vh = t[m], i_tran[m], vhp[m]
    scale = max(float(np.max(np.abs(it - it[0]))), 1e-9)

    def cost(lt):
        y = static(first_order_lag(tt, vh, np.exp(lt)))
        return float(np.mean(((y - it) / scale) ** 2))

    sol = minimize_scalar(cost, bounds=(np.log(0.1e-9), np.log(1e-6)), method="bounded",
                          options={"xatol": 1e-4})
    if not sol.success:
        raise ModelError("the amplifier's delay fit did not converge")
    return float(np.exp(sol.x))


# --------------------------------------------------------------------------- loop

@dataclass
class LoopParams:
    """The loop's small-signal parameters at one load: the block tables' slopes at the
    model's rest point (`loop_params`) and the passive elements.

    gm_ea    dIea/dvd, the amplifier's transconductance from fb - ref to the gate
    go_ea    -dIea/dvg, the amplifier's output conductance
    tau_ea   the amplifier's pole on its input (as in the load-step model)
    gm_p     -dIp/dvg, the pass device's transconductance
    gds_p    -dIp/dvout, its output conductance
    cgg, cgd, cdg   the pass device's capacitances at the rest gate level
    g_load   the load's own conductance at the rail (the bench's sink: nil)
    """

    gm_ea: float
    go_ea: float
    tau_ea: float
    gm_p: float
    gds_p: float
    cgg: float
    cgd: float
    cdg: float
    cc: float
    cz: float
    rz: float
    beta: float
    r_div: float
    c_load: float
    g_load: float = 0.0
    vout: float = float("nan")
    vg: float = float("nan")


def _slope(fun, x: float, h: float) -> float:
    """Central difference (fun(x + h) - fun(x - h)) / 2h."""
    return (fun(x + h) - fun(x - h)) / (2 * h)


def loop_params(reg: Regulator, i_load: float, g_load: float = 0.0) -> LoopParams:
    """The loop's small-signal parameters at the load i_load.

    The rest point (vout, vg) is `equilibrium`'s, vd = beta vout - Vref. The slopes are
    central differences of the tables over one grid step either side of it (the tables
    are linear between grid points, so one step is the finest slope they hold):

        gm_ea = dIea/dvd (vg, vd, vhp_rest),      go_ea = -dIea/dvg (vg, vd, vhp_rest)
        gm_p  = -dIp/dvg (vg, vout),               gds_p = -dIp/dvout (vg, vout)

    and (Cgg, Cgd, Cdg) at vg.
    """
    vo, vg = equilibrium(reg, i_load)
    vd = reg.beta * vo - reg.vref

    def step(grid):
        return float(np.median(np.diff(grid)))

    gm_ea = _slope(lambda x: reg.amp.current(vg, x, reg.vhp_rest), vd, step(reg.amp.vd))
    go_ea = -_slope(lambda x: reg.amp.current(x, vd, reg.vhp_rest), vg, step(reg.amp.vo))
    gm_p = -_slope(lambda x: reg.pas.current(x, vo), vg, step(reg.pas.vg))
    gds_p = -_slope(lambda x: reg.pas.current(vg, x), vo, step(reg.pas.vd))
    if not (gm_ea > 0 and go_ea > 0 and gm_p > 0 and gds_p >= 0):
        raise ModelError(f"the tables' slopes at {i_load:.4g} A are not those of a "
                         f"negative-feedback loop: gm_ea {gm_ea:.4g}, go_ea {go_ea:.4g}, "
                         f"gm_p {gm_p:.4g}, gds_p {gds_p:.4g}")
    cgg, cgd, cdg = reg.pas.caps(vg)
    return LoopParams(gm_ea=gm_ea, go_ea=go_ea, tau_ea=reg.tau_ea, gm_p=gm_p, gds_p=gds_p,
                      cgg=cgg, cgd=cgd, cdg=cdg, cc=reg.cc, cz=reg.cz, rz=reg.rz,
                      beta=reg.beta, r_div=reg.r_div, c_load=reg.c_load, g_load=g_load,
                      vout=vo, vg=vg)


def loop_gain(p: LoopParams, f: np.ndarray) -> np.ndarray:
    """T(f), the loop gain broken at the pass gate as the `loop` bench's probe breaks it.

    The small-signal network of the regulator, four nodes: x the amplifier's output
    (the probe's driver side), y the pass gate (its driven side), z the node between Cc
    and Rz || Cz, o the rail. The divider loads only the rail (fb = beta vout; the
    amplifier's input draws no current). With s = j 2 pi f, yz = 1/Rz + s Cz and
    G(s) = 1 / (1 + s tau_ea), the currents that the probe pushes into x and y:

        x:  (go_ea) vx - G gm_ea beta vo                                   = i_x
        y:  s Cgg vy - s Cgd vo + yz (vy - vz)                             = i_y
        z:  yz (vz - vy) + s Cc (vz - vo)                                  = 0
        o:  (1/Rdiv + g_load + gds_p + s CL) vo + (gm_p - s Cdg) vy
              + s Cc (vo - vz)                                             = 0

    (the load-step model's charge balance, `rail_derivatives`, linearised). Eliminating
    z and o leaves the two-port Y at the probe, [i_x, i_y] = Y [vx, vy], and Tian's
    result at this probe (sescap.measure.tian_loop_gain):

        T = (y12 + y21) / (y11 + y22)

    Here y21 = 0 (nothing but the probe joins x to y), so T = y12 / (go_ea + y22): the
    return ratio with the amplifier's output conductance and the gate's whole load,
    Miller path included. At DC, T0 = gm_ea beta gm_p / (go_ea (gds_p + 1/Rdiv + g_load)).
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    one = np.ones_like(s)
    g = 1.0 / (1.0 + s * p.tau_ea)
    yz = 1.0 / p.rz + s * p.cz
    y = np.zeros((f.size, 4, 4), dtype=complex)
    X, Y, Z, O = range(4)
    y[:, X, X] = p.go_ea * one
    y[:, X, O] = -g * p.gm_ea * p.beta
    y[:, Y, Y] = s * p.cgg + yz
    y[:, Y, Z] = -yz
    y[:, Y, O] = -s * p.cgd
    y[:, Z, Z] = yz + s * p.cc
    y[:, Z, Y] = -yz
    y[:, Z, O] = -s * p.cc
    y[:, O, O] = 1.0 / p.r_div + p.g_load + p.gds_p + s * (p.c_load + p.cc)
    y[:, O, Y] = p.gm_p - s * p.cdg
    y[:, O, Z] = -s * p.cc
    a, b = [X, Y], [Z, O]
    yab = y[:, a][:, :, b]
    yba = y[:, b][:, :, a]
    ybb = y[:, b][:, :, b]
    y2 = y[:, a][:, :, a] - yab @ np.linalg.solve(ybb, yba)
    return (y2[:, 0, 1] + y2[:, 1, 0]) / (y2[:, 0, 0] + y2[:, 1, 1])


LOOP_F = np.logspace(1, 9, 8 * 40 + 1)     # the loop bench's sweep: 10 Hz to 1 GHz, 40 a decade


def loop_margins(p: LoopParams, f: np.ndarray = LOOP_F) -> dict[str, float]:
    """Crossover, phase margin (and gain margin, DC gain) of `loop_gain`, by the figures
    the `loop` bench prints (sescap.measure.loop_figures): fc where |T| falls through 1,
    pm = 180 deg + phase(T(fc))."""
    from .measure import FigureError, loop_figures
    try:
        return loop_figures(f, loop_gain(p, f))
    except FigureError as exc:
        raise ModelError(f"the model's loop gain: {exc}") from None


# --------------------------------------------------------------------------- undershoot

def load_ramp(t: float, i0: float, i1: float, t_edge: float, t_rise: float) -> float:
    """The load: i0 until t_edge, then a linear ramp to i1 over t_rise."""
    if t <= t_edge:
        return i0
    if t >= t_edge + t_rise:
        return i1
    return i0 + (i1 - i0) * (t - t_edge) / t_rise


def equilibrium(reg: Regulator, i_load: float) -> tuple[float, float]:
    """(vout, vg) at rest with the load i_load:

        Ip(vg, vout) = I_load + vout / Rdiv        (the rail's current balance)
        Iea(vg, beta vout - Vref, vhp_rest) = 0    (the amplifier at balance)

    Solved as one equation in vout: for each vout the rail's balance gives the gate
    (Ip falls monotonically with vg), and vout is bracketed by the amplifier's table
    of vd, so both are bracketed root searches (a joint Newton search stalled at
    ss_cold, where the amplifier's gain makes the pair ill-conditioned).
    """
    vg_lo, vg_hi = float(reg.pas.vg[0]), float(reg.pas.vg[-1])

    def gate(vo: float) -> float:
        def rail(vg):
            return reg.pas.current(vg, vo) - i_load - vo / reg.r_div
        if not rail(vg_lo) > 0 > rail(vg_hi):
            raise ModelError(f"the pass device's table does not carry "
                             f"{i_load + vo / reg.r_div:.4g} A at vout = {vo:.4g} V")
        return brentq(rail, vg_lo, vg_hi, xtol=1e-13, rtol=1e-13)

    def gate_current(vo: float) -> float:
        return reg.amp.current(gate(vo), reg.beta * vo - reg.vref, reg.vhp_rest)

    # vout such that vd = beta vout - Vref lies inside the amplifier's table (outside
    # it the table is held flat and balances nothing)
    span = reg.amp.vd[-1] - reg.amp.vd[0]
    vo_lo = (reg.vref + reg.amp.vd[0] + 1e-6 * span) / reg.beta
    vo_hi = (reg.vref + reg.amp.vd[-1] - 1e-6 * span) / reg.beta
    i_lo, i_hi = gate_current(vo_lo), gate_current(vo_hi)
    if not i_lo * i_hi < 0:
        raise ModelError(f"no operating point at {i_load:.4g} A: the amplifier's current "
                         f"{i_lo:.3g} to {i_hi:.3g} A does not change sign over its table")
    vo = brentq(gate_current, vo_lo, vo_hi, xtol=1e-13, rtol=1e-13)
    vg = gate(vo)
    # residuals within 1 nA on the rail and 1 pA at the gate
    if abs(reg.pas.current(vg, vo) - i_load - vo / reg.r_div) > 1e-9 \
            or abs(reg.amp.current(vg, reg.beta * vo - reg.vref, reg.vhp_rest)) > 1e-12:
        raise ModelError(f"no operating point at {i_load:.4g} A: residuals too large")
    return float(vo), float(vg)


def rail_derivatives(t: float, x: np.ndarray, reg: Regulator, i_load, vo_rest: float) -> np.ndarray:
    """The load-step model's state equations (the charge balance on each node).

    States: vout, vg, vz (the node between Cc and Rz || Cz), w (the high-pass's state),
    vd_l and vhp_l (the amplifier's inputs as its output stage sees them, tau_ea late).

        vhp  = vhp_rest + alpha (vout - vout_rest) - w,   tau_hp dw/dt = alpha (vout - vout_rest) - w
        tau_ea dvd_l/dt = (beta vout - Vref) - vd_l,      tau_ea dvhp_l/dt = vhp - vhp_l
        i_ea = Iea(vg, vd_l, vhp_l)                       (the output node answers vg at once)
        vout:  CL dvout + Cc (dvout - dvz) - Cdg dvg  = Ip(vg, vout) - I_load(t) - vout / Rdiv
        gate:  Cgg dvg - Cgd dvout + Cz (dvg - dvz)  = i_ea - (vg - vz) / Rz
        gz:    Cc (dvz - dvout) + Cz (dvz - dvg)     = (vg - vz) / Rz
    """
    vo, vg, vz, w, vd_l, vhp_l = x
    u = reg.alpha_hp * (vo - vo_rest)
    vhp = reg.vhp_rest + u - w
    cgg, cgd, cdg = reg.pas.caps(vg)
    m = np.array([[reg.c_load + reg.cc, -cdg, -reg.cc],
                  [-cgd, cgg + reg.cz, -reg.cz],
                  [-reg.cc, -reg.cz, reg.cc + reg.cz]])
    i_rz = (vg - vz) / reg.rz
    i_ea = reg.amp.current(vg, vd_l, vhp_l)
    rhs = np.array([reg.pas.current(vg, vo) - i_load(t) - vo / reg.r_div,
                    i_ea - i_rz,
                    i_rz])
    dvo, dvg, dvz = np.linalg.solve(m, rhs)
    dw = (u - w) / reg.tau_hp
    dvd = (reg.beta * vo - reg.vref - vd_l) / reg.tau_ea
    dvh = (vhp - vhp_l) / reg.tau_ea
    return np.array([dvo, dvg, dvz, dw, dvd, dvh])


def load_step(reg: Regulator, i0: float = 50e-6, i1: float = 5e-3, t_rise: float = 500e-9,
              t_after: float = 10e-6, max_step: float = 2e-9):
    """The model's response to a load step i0 -> i1 with a linear edge of t_rise.

    Starts at rest at i0 (`equilibrium`), the edge at t = 0. Returns (t, vout, vg, i_ea),
    i_ea the amplifier's current into the gate.
    """
    vo_rest, vg_rest = equilibrium(reg, i0)
    x0 = np.array([vo_rest, vg_rest, vg_rest, 0.0, reg.beta * vo_rest - reg.vref, reg.vhp_rest])

    def i_load(t):
        return load_ramp(t, i0, i1, 0.0, t_rise)

    sol = solve_ivp(rail_derivatives, (0.0, t_rise + t_after), x0, method="LSODA",
                    args=(reg, i_load, vo_rest), max_step=max_step, rtol=1e-6, atol=1e-9,
                    dense_output=False)
    if not sol.success:
        raise ModelError(f"the load-step model did not solve: {sol.message}")
    vo, vg = sol.y[0], sol.y[1]
    i_ea = np.array([reg.amp.current(g, d, h) for g, d, h in zip(vg, sol.y[4], sol.y[5])])
    return sol.t, vo, vg, i_ea


def undershoot(reg: Regulator, **kw) -> float:
    """Undershoot in V: vout at rest before the edge less the lowest vout after it."""
    t, vo, _, _ = load_step(reg, **kw)
    return float(vo[0] - np.min(vo))
