"""Figures of the Sescap benches, and the command that prints them.

Usage, from the project's root, with SIGNOFF_DIR set to the run folder in
which the deck wrote its raw files (relative file names resolve against
SIGNOFF_DIR when it is set, else against the current folder)::

    python -m sescap.measure dc        [--window 5e-6] [--tran tran.raw]
    python -m sescap.measure iq        [--window 5e-6] [--tran tran.raw]
    python -m sescap.measure loop      --ib-design A [--op op.raw] [--trim-code N]
                                       [--tian-v tian_v.raw] [--tian-i tian_i.raw] [--fb fb.raw]
    python -m sescap.measure psr       --ib-design A [--freq 10e3] [--op op.raw] [--ac ac.raw]
    python -m sescap.measure zout      --ib-design A [--op op.raw] [--ac ac.raw]
    python -m sescap.measure load_step --t-up S --t-down S [--edge 500e-9] [--tran tran.raw]
    python -m sescap.measure release_edges --t-release S --edge S [--code C] [--tran tran.raw]
    python -m sescap.measure rel_trip [--dc dc.raw]
    python -m sescap.measure line      --t-ramp-start S --t-ramp-end S
                                       [--vin-high 2.0] [--vin-low 1.5] [--tran tran.raw]
    python -m sescap.measure startup   --t-ramp-start S [--ramp 10e-6] [--tran tran.raw]
    python -m sescap.measure iq_off    [--window 20e-6] [--tran tran.raw]
    python -m sescap.measure enable    --t-en S [--tran tran.raw]
    python -m sescap.measure ilim_onset --t-ramp S [--tran tran.raw]
    python -m sescap.measure ilim_short --t-short S --t-release S [--tran tran.raw]
    python -m sescap.measure trim_scan --t0 S --thold S [--tran tran.raw] [--sel sel.raw]
    python -m sescap.measure en_ramp   --vdd V [--tran tran.raw]
    python -m sescap.measure en_sweep  --t-sweep S --sweep S [--en-high 1.2] [--tran tran.raw]

Each figure is printed as ``name = number`` on stdout, in SI base units
unless its name ends in _mv, _uv, _us, _ua, _na, _pa, _ma, _db, _deg, _hz, _ohm or _v (volts);
a figure ending in _frac or _ratio, or a count, has no unit. On a bad input or a
failed check the command prints ``error: FILE: what is wrong`` on stderr,
prints no figure of that bench and exits 1. Two figures are given only where
they are defined, each with a ``note:`` line on stderr when it is not: the
trim scan's leak_shift_frac, left out where a step is at or below 0 (no least
step to compare with: its row then has no value and fails), and the loop's
fb_pole_ratio, which is the sweep's end over the crossover, a lower bound,
where the fb transfer stays within 3 dB to the sweep's end.

The figure functions below take numpy arrays and raise `FigureError`; the
command is a thin layer that reads the files (`sescap.raw`), calls them and
prints. Means over a window are time-weighted (trapezoidal, with the window's
ends interpolated), since ngspice's time steps are not uniform; a
peak-to-peak value is taken over the samples in the window and its
interpolated ends. A window must hold at least `MIN_WINDOW_POINTS` samples of
the run: a transient step too coarse to show a ripple is refused, not read
as quiet. A figure over a whole AC band (psr_min_db, and zout's figures)
needs a sweep from 10 Hz to 100 MHz or wider: a shorter sweep is refused.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError, read_raw

# Checks of the review's faults R5 and R6 (design review of the Sescap plan).
VOUT_NOMINAL = 1.2          # V, the regulated output
VOUT_OP_TOLERANCE = 0.030   # V, operating-point check of the AC benches (R5)
IB_OP_LOW, IB_OP_HIGH = 0.5, 1.5   # bias branch current, fraction of design (R5)
QUIET_DC_V = 2e-3           # V p-p: dc, iq, line and startup windows (R6)
QUIET_STEP_V = 1e-3         # V p-p: load_step, before each edge and at the end (R6)
VIN_STEADY_V = 1e-3         # V p-p: the input in the dc window has stopped ramping
STEP_WINDOW = 2e-6          # s: pre-edge level, final level and quiet windows of load_step and line
STEP_SETTLE_BAND = 1e-3     # V: load_step settling band
RING_HYSTERESIS_V = 1e-3    # V: a turn of vout smaller than this is no turning point (ring_mv)
STARTUP_FINAL_WINDOW = 5e-6     # s
STARTUP_BAND = 0.02             # of final: startup settling band
STARTUP_FINAL_MIN, STARTUP_FINAL_MAX = 1.164, 1.236   # V: final level a startup must reach
REGULATED_MIN, REGULATED_MAX = 1.164, 1.236   # V: a settled level that line and load_step judge against
LINE_VIN_TOLERANCE = 0.010  # V: the input is at its high and low levels where line reads them
MIN_WINDOW_POINTS = 10      # samples a window must hold
ILIM_ONSET_DROP = 0.02      # of the 0 mA level: the current limit's onset
ILIM_LEVEL_WINDOW = 5e-6    # s: the 0 mA level before the onset ramp, and the settled level after a short
ILIM_ONSET_TURNS = 6        # turns of more than 1 mV allowed on the way down to the onset (a limit cycle turns dozens of times)
ILIM_QUIET_I = 0.1e-3       # A p-p: the input current in the last 2 us of a short (no limit cycle)
ILIM_SHORT_VOUT_MAX = 0.5   # V: vout in a short must be below this (the short was applied)
ILIM_RECOVER_BAND = 0.02    # of the settled level: recovery after a short's removal
MIN_TRAN_POINTS = 20        # points a transient raw file must hold
MIN_AC_POINTS = 10          # points an AC raw file must hold
SWEEP_LOW_HZ, SWEEP_HIGH_HZ = 10.0, 100e6   # Hz: the band that psr_min_db and zout cover (review D1)
OFF_VOUT_MAX = 0.1          # V: vout below this is a regulator that is off (iq_off, enable)
OFF_WINDOW = 20e-6          # s: iq_off's window at the end of the run
OFF_SETTLED_REL = 0.10      # iq_off: the window's two halves agree within this fraction ...
OFF_SETTLED_ABS = 0.5e-9    # A: ... or within this much, whichever is larger
ENABLE_PRE_WINDOW = 5e-6    # s: before en's edge, vout off and quiet, vin steady
SWEEP_END_RTOL = 1e-6       # relative slack on the sweep's ends (ngspice's last frequency is rounded)
# The trim (issue 12): codes, the divider of sescap_pass, and the scan's reading.
TRIM_CODE_MIN, TRIM_CODES = -32, 64     # two's complement codes -32..+31; tap j = code + 32
DIVIDER_RM_OHM = 1373.0     # a main unit of sescap_pass's divider (rppd w=1u l=5.07u), design value
DIVIDER_RF_OHM = 42.85      # a fine unit (rppd w=10u l=1.38u), design value
DIVIDER_RA_UNITS, DIVIDER_RB_UNITS = 5, 29   # main units above t[0] and below t[64]
SCAN_WINDOW = 2e-6          # s: each code's level is read over this window ...
SCAN_GUARD = 0.5e-6         # s: ... which ends this long before the next code's edge
SCAN_QUIET_V = 20e-6        # V p-p: vout in a code's window (a sixtieth of a 1.2 mV step)
SCAN_DRIFT_V = 10e-6        # V: a code's level against the window before it (settled: a step is 1.2 mV)
SCAN_LEVEL_MIN, SCAN_LEVEL_MAX = 1.10, 1.30   # V: every code's level lies here, or the output is not regulating
SCAN_MIN_SAMPLES = 3        # samples of the switch file (a uniform grid) in a code's window
SEL_GRID_SLACK = 1e-9       # s: slack on a window's ends on the switch file's grid
FB_POLE_DROP_DB = 10 * math.log10(2)   # dB (3.01): the fb pole is where |v(fb)/v(vout)| falls to 1/sqrt(2) of its low-frequency value
FB_RATIO_MIN, FB_RATIO_MAX = 0.5, 1.0   # the low-frequency |v(fb)/v(vout)|: a divider's ratio


class FigureError(Exception):
    """A figure that cannot be given: the waveform fails a check."""


# --------------------------------------------------------------------------
# Windows


def window(t: np.ndarray, y: np.ndarray, t0: float, t1: float,
           min_points: int = MIN_WINDOW_POINTS, label: str = "the window") -> tuple[np.ndarray, np.ndarray]:
    """The samples of y(t) in [t0, t1], with the ends interpolated.

    Raises FigureError if the window reaches outside the run or holds fewer
    than min_points samples of the run.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t0 < t1:
        raise FigureError(f"{label} [{t0:.6g}, {t1:.6g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise FigureError(f"{label} [{t0:.6g}, {t1:.6g}] s reaches outside the run "
                          f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < min_points:
        raise FigureError(f"{label} [{t0:.6g}, {t1:.6g}] s holds {np.count_nonzero(inside)} time points, "
                          f"at least {min_points} needed (set a smaller maximum time step)")
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def time_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float, label: str = "the window") -> float:
    """Time-weighted mean of y(t) over [t0, t1] (trapezoidal)."""
    tw, yw = window(t, y, t0, t1, label=label)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (t1 - t0))


def peak_to_peak(t: np.ndarray, y: np.ndarray, t0: float, t1: float, label: str = "the window") -> float:
    """Peak-to-peak value of y(t) over [t0, t1]."""
    _, yw = window(t, y, t0, t1, label=label)
    return float(np.max(yw) - np.min(yw))


def quiet_check(t: np.ndarray, y: np.ndarray, t0: float, t1: float, limit: float,
                label: str) -> float:
    """Peak-to-peak of y over [t0, t1]; FigureError if it exceeds limit (R6).

    An output that oscillates, or is still moving, gives no figure.
    """
    pp = peak_to_peak(t, y, t0, t1, label=label)
    if pp > limit:
        raise FigureError(f"{label} [{t0:.6g}, {t1:.6g}] s is not quiet: {pp * 1e3:.4g} mV "
                          f"peak-to-peak, limit {limit * 1e3:.4g} mV")
    return pp


# --------------------------------------------------------------------------
# Operating point (R5)


def operating_point_check(vout: float, ib: float, ib_design: float,
                          vout_nominal: float = VOUT_NOMINAL,
                          vout_tolerance: float = VOUT_OP_TOLERANCE,
                          ib_low: float = IB_OP_LOW, ib_high: float = IB_OP_HIGH) -> None:
    """FigureError unless |vout - 1.2 V| <= 30 mV and 0.5 ib_design <= ib <= 1.5 ib_design.

    An AC bench on a dead operating point (the constant-gm bias at zero
    current, vout near 0) would read a large, passing PSR or no loop at all;
    this check keeps any figure from such a point. ib is the bias branch
    current as the ammeter reads it; a negative value fails.
    """
    if not ib_design > 0:
        raise FigureError(f"--ib-design {ib_design:.6g} A is not a positive current")
    problems = []
    if abs(vout - vout_nominal) > vout_tolerance:
        problems.append(f"vout = {vout:.6g} V is outside {vout_nominal:g} V +/- {vout_tolerance * 1e3:g} mV")
    if not ib_low * ib_design <= ib <= ib_high * ib_design:
        problems.append(f"ib = {ib:.6g} A is outside {ib_low * ib_design:.6g} to {ib_high * ib_design:.6g} A "
                        f"({ib_low:g} to {ib_high:g} x the design's {ib_design:.6g} A)")
    if problems:
        raise FigureError("wrong operating point: " + "; ".join(problems))


# --------------------------------------------------------------------------
# Loop gain by Tian's method


def tian_loop_gain(vy1: np.ndarray, ix1: np.ndarray, vy2: np.ndarray, ix2: np.ndarray) -> np.ndarray:
    """Loop gain T(f) from the two AC runs of Tian's method at the Sescap probe.

    The probe, in the top between the error amplifier's output ea_out (x,
    driver side) and the pass gate (y, driven side)::

        Vlp ea_out gate DC 0 AC {lpv}   series: v(x) - v(y) = lpv
        Ilp 0 gate DC 0 AC {lpi}        shunt: pushes lpi into y

    vy = v(gate); ix = i(Vlp), the current from x through Vlp into y.
    Run 1 (tian_v): lpv = 1, lpi = 0; run 2 (tian_i): lpv = 0, lpi = 1.

    Derivation. Seen from the probe, the rest of the linearised circuit is a
    two-port with admittances Y (currents into the circuit at x and y):
    i_x = y11 v_x + y12 v_y, i_y = y21 v_x + y22 v_y, with i_x = -ix and
    i_y = ix + lpi. Solving both runs, with S = y11 + y12 + y21 + y22:

        run 1: vx1 = (y12 + y22)/S, vy1 = -(y11 + y21)/S,
               ix1 = -(y11 y22 - y12 y21)/S
        run 2: vx2 = vy2 = 1/S, ix2 = -(y11 + y12)/S

    from which ix1 vy2 - vy1 ix2 = -y11/S and -vy1 - ix2 = (2 y11 + y12 + y21)/S, so

        Q = 2 (ix1 vy2 - vy1 ix2) - vy1 - ix2 = (y12 + y21)/S
        T = Q / (1 - Q) = -1 / (1 - 1/Q) = (y12 + y21) / (y11 + y22)

    T = -1/(1 - 1/Q) is the shape in which Frank Wiedmann writes Tian's
    two-run result; Q here is derived above for this probe's voltage
    polarity and current direction. y12 is the loop's forward path (the
    current that v(gate) draws back at ea_out through the pass device,
    output, divider and error amplifier); y21 is reverse transmission from
    ea_out to the gate through the circuit, which this T adds to the forward
    loop. For a unilateral loop (y21 = 0) T = y12/(y11 + y22) is the return
    ratio of the loop with the loading of both sides of the probe included:
    an error amplifier conductance y11, a gate load y22, gain -y12 (negative
    feedback gives T > 0 at low frequency). The tests check the algebra on
    random two-ports and the whole chain on an ngspice run of an ideal loop
    whose T is known in closed form.
    """
    vy1, ix1, vy2, ix2 = (np.asarray(a, dtype=complex) for a in (vy1, ix1, vy2, ix2))
    q = 2 * (ix1 * vy2 - vy1 * ix2) - vy1 - ix2
    with np.errstate(divide="ignore", invalid="ignore"):
        return q / (1 - q)


def tian_runs_check(vx1: np.ndarray, vy1: np.ndarray, vx2: np.ndarray, vy2: np.ndarray,
                    rtol: float = 1e-6) -> None:
    """FigureError unless the runs are the voltage run and the current run.

    In run 1 the series source sets v(x) - v(y) = 1; in run 2 it is 0. Files
    swapped, or a probe set up with other magnitudes, fail here.
    """
    vx1, vy1, vx2, vy2 = (np.asarray(a, dtype=complex) for a in (vx1, vy1, vx2, vy2))
    err1 = np.abs(vx1 - vy1 - 1) / (1 + np.abs(vx1) + np.abs(vy1))
    if np.max(err1) > rtol:
        k = int(np.argmax(err1))
        raise FigureError(f"the voltage run does not have v(x) - v(y) = 1 (it is "
                          f"{complex(vx1[k] - vy1[k]):.6g} at point {k}): lpv = 1, lpi = 0 expected")
    err2 = np.abs(vx2 - vy2) / (np.abs(vx2) + np.abs(vy2) + 1e-300)
    if np.max(err2) > rtol:
        k = int(np.argmax(err2))
        raise FigureError(f"the current run does not have v(x) = v(y) (difference "
                          f"{complex(vx2[k] - vy2[k]):.6g} at point {k}): lpv = 0, lpi = 1 expected")


def _log_interp_x(f: np.ndarray, y: np.ndarray, k: int, level: float) -> float:
    """Frequency between f[k] and f[k+1] where y, linear in log f, equals level."""
    y0, y1 = y[k], y[k + 1]
    frac = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
    return float(10 ** (math.log10(f[k]) + frac * (math.log10(f[k + 1]) - math.log10(f[k]))))


def _log_interp_y(f: np.ndarray, y: np.ndarray, fx: float) -> float:
    """y at frequency fx, linear in log f."""
    return float(np.interp(math.log10(fx), np.log10(f), y))


def loop_phase_deg(t: np.ndarray) -> np.ndarray:
    """Phase of T in degrees, unwrapped along the sweep from its value in (-180, 180] at the first point."""
    return np.degrees(np.unwrap(np.angle(np.asarray(t, dtype=complex))))


def loop_figures(f: np.ndarray, t: np.ndarray) -> dict[str, float]:
    """Crossover, phase margin, gain margin and DC gain of a negative-feedback loop gain T(f).

    - fc_hz: the first frequency at which |T| falls through 1, interpolated
      linearly in log f on |T| in dB. |T| at or below 1 at the first point,
      or above 1 to the end of the sweep, is no crossover: FigureError.
    - pm_deg = 180 + phase(T(fc)), the phase unwrapped from the lowest
      frequency and interpolated in log f. A loop T = A0/((1 + s/p1)(1 + s/p2))
      gives the textbook 180 - atan(fc/p1) - atan(fc/p2). T must be a
      negative-feedback loop gain, Re T > 0 at the lowest frequency; otherwise
      FigureError (a probe or loop of the wrong sign).
    - gm_db = -20 log10 |T| where the phase first crosses -180 deg above fc;
      absent if it does not within the sweep.
    - dc_gain_db = 20 log10 |T| at the lowest frequency.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.size < 2 or f.shape != t.shape:
        raise FigureError("the loop gain needs two or more frequencies")
    if not np.all(np.isfinite(t)):
        k = int(np.flatnonzero(~np.isfinite(t))[0])
        raise FigureError(f"the loop gain is not finite at {f[k]:.6g} Hz (Q = 1: no loop at the probe)")
    mag = np.abs(t)
    if np.any(mag == 0):
        k = int(np.flatnonzero(mag == 0)[0])
        raise FigureError(f"the loop gain is zero at {f[k]:.6g} Hz: no loop at the probe")
    db = 20 * np.log10(mag)
    phase = loop_phase_deg(t)
    if not t[0].real > 0:
        raise FigureError(f"T at {f[0]:.6g} Hz has phase {phase[0]:.4g} deg: not a negative-feedback loop "
                          f"(check the probe's orientation and the loop's sign)")
    if db[0] <= 0:
        raise FigureError(f"no crossover: |T| starts at {db[0]:.4g} dB at {f[0]:.6g} Hz, not above 0 dB")
    below = np.flatnonzero(db < 0)
    if below.size == 0:
        raise FigureError(f"no crossover: |T| stays above 0 dB to the end of the sweep "
                          f"({db[-1]:.4g} dB at {f[-1]:.6g} Hz)")
    k = int(below[0]) - 1
    fc = _log_interp_x(f, db, k, 0.0)
    pm = 180.0 + _log_interp_y(f, phase, fc)
    figures = {"pm_deg": pm, "fc_hz": fc, "dc_gain_db": float(db[0])}

    # Phase crossing of -180 deg above fc.
    shifted = phase + 180.0
    for j in range(k, f.size - 1):
        if (shifted[j] > 0) == (shifted[j + 1] > 0):
            continue
        f180 = _log_interp_x(f, shifted, j, 0.0)
        if f180 > fc:
            figures["gm_db"] = -_log_interp_y(f, db, f180)
            break
    return figures


def fb_pole_hz(f: np.ndarray, vfb: np.ndarray, vout: np.ndarray) -> tuple[float, bool]:
    """The fb pole: where |v(fb)/v(vout)| first falls 3 dB below its value at the lowest frequency.

    vfb and vout are the AC responses of a run that excites the output alone
    (the loop bench's third run: a current into vout, the probe at 0), so
    that H = v(fb)/v(vout) is the transfer through the divider, the selected
    tap switch and the fb node's capacitance. Interpolated linearly in log f
    on the dB value. Returns (frequency, found): if |H| stays within 3 dB to
    the sweep's end, the sweep's last frequency and False, a lower bound of
    the pole (a capacitive feed-forward across the divider can hold |H| up).
    FigureError unless |H| at the lowest frequency is a divider's ratio
    (0.5 to 1: no excitation, or the wrong nodes, give no ratio there).
    """
    f = np.asarray(f, dtype=float)
    vfb = np.asarray(vfb, dtype=complex)
    vout = np.asarray(vout, dtype=complex)
    if f.size < 2 or f.shape != vfb.shape or f.shape != vout.shape:
        raise FigureError("the fb transfer needs two or more frequencies")
    if np.any(vout == 0):
        k = int(np.flatnonzero(vout == 0)[0])
        raise FigureError(f"v(vout) is zero at {f[k]:.6g} Hz: no excitation at the output")
    h = np.abs(vfb / vout)
    if not FB_RATIO_MIN <= h[0] <= FB_RATIO_MAX:
        raise FigureError(f"|v(fb)/v(vout)| at {f[0]:.6g} Hz is {h[0]:.6g}, not a divider's ratio "
                          f"({FB_RATIO_MIN:g} to {FB_RATIO_MAX:g})")
    db = 20 * np.log10(h / h[0])
    below = np.flatnonzero(db <= -FB_POLE_DROP_DB)
    if below.size == 0:
        return float(f[-1]), False
    k = int(below[0]) - 1
    return _log_interp_x(f, db, k, -FB_POLE_DROP_DB), True


# --------------------------------------------------------------------------
# PSR


def psr_db(f: np.ndarray, vout: np.ndarray, vin: np.ndarray, freq: float = 10e3) -> float:
    """Supply rejection -20 log10 |vout/vin| at freq, interpolated linearly in log f.

    freq must lie within the sweep; FigureError otherwise.
    """
    f = np.asarray(f, dtype=float)
    vout = np.asarray(vout, dtype=complex)
    vin = np.asarray(vin, dtype=complex)
    if not f[0] <= freq <= f[-1]:
        raise FigureError(f"{freq:.6g} Hz is outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    if np.any(vin == 0):
        raise FigureError("vin is zero at a frequency of the sweep: no AC source on the input")
    if np.any(vout == 0):
        raise FigureError("vout is zero at a frequency of the sweep: no path from the input")
    rej = -20 * np.log10(np.abs(vout / vin))
    return _log_interp_y(f, rej, freq)


def sweep_covers(f: np.ndarray, low: float = SWEEP_LOW_HZ, high: float = SWEEP_HIGH_HZ) -> None:
    """FigureError unless the sweep f starts at or below low and ends at or above high.

    A figure over the whole band (psr_min_db, zout_peak_ohm) cannot be given
    from a sweep that leaves part of it out: a peak beyond the sweep's end
    would go unseen. ngspice's end frequencies carry rounding, allowed for by
    SWEEP_END_RTOL.
    """
    f = np.asarray(f, dtype=float)
    if f[0] > low * (1 + SWEEP_END_RTOL) or f[-1] < high * (1 - SWEEP_END_RTOL):
        raise FigureError(f"the sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not cover {low:.6g} to "
                          f"{high:.6g} Hz (run ac from {low:.6g} Hz to {high:.6g} Hz or wider)")


def psr_floor(f: np.ndarray, vout: np.ndarray, vin: np.ndarray) -> dict[str, float]:
    """psr_min_db: the least rejection -20 log10 |vout/vin| over the sweep; psr_min_hz: where (review D1).

    The sweep must cover 10 Hz to 100 MHz (`sweep_covers`); every point of it
    is read, also any beyond that band. The figure is the least value at the
    sweep's points, and psr_min_hz the frequency of that point; no value
    between points is estimated (at 20 points a decade, a band-pass peak of
    Q = 1 halfway between two points reads 0.06 dB too much rejection). A
    negative psr_min_db means that the output carries more ripple than the
    input at that frequency.
    """
    f = np.asarray(f, dtype=float)
    vout = np.asarray(vout, dtype=complex)
    vin = np.asarray(vin, dtype=complex)
    sweep_covers(f)
    if np.any(vin == 0):
        raise FigureError("vin is zero at a frequency of the sweep: no AC source on the input")
    if np.any(vout == 0):
        raise FigureError("vout is zero at a frequency of the sweep: no path from the input")
    rej = -20 * np.log10(np.abs(vout / vin))
    k = int(np.argmin(rej))
    return {"psr_min_db": float(rej[k]), "psr_min_hz": float(f[k])}


# --------------------------------------------------------------------------
# Output impedance


def zout_figures(f: np.ndarray, vout: np.ndarray, iz: np.ndarray) -> dict[str, float]:
    """|Zout| = |vout / iz| of an AC current iz pushed into the output: peak and low-frequency value.

    - zout_peak_ohm: the largest |Zout| at the sweep's points; zout_peak_hz:
      the frequency of that point.
    - zout_dc_ohm: |Zout| at 10 Hz (interpolated linearly in log f), the
      regulator's load regulation as a small-signal resistance.

    The sweep must cover 10 Hz to 100 MHz (`sweep_covers`). iz is the
    injected current as an ammeter in series with the source reads it (1 A
    in the bench); a zero current is no injection, FigureError.
    """
    f = np.asarray(f, dtype=float)
    vout = np.asarray(vout, dtype=complex)
    iz = np.asarray(iz, dtype=complex)
    sweep_covers(f)
    if np.any(iz == 0):
        raise FigureError("the injected current is zero at a frequency of the sweep: no AC source on the output")
    z = np.abs(vout / iz)
    k = int(np.argmax(z))
    return {"zout_peak_ohm": float(z[k]), "zout_peak_hz": float(f[k]),
            "zout_dc_ohm": _log_interp_y(f, z, SWEEP_LOW_HZ)}


# --------------------------------------------------------------------------
# Transient figures


def dc_figures(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, window_s: float = 5e-6) -> dict[str, float]:
    """vout: time-weighted mean of vout over the last window_s of the run (V); vout_pp_mv.

    No figure if vout moves more than 2 mV peak-to-peak in the window (R6),
    or if the input still moves (more than 1 mV p-p: the ramp is not over).
    """
    t1 = float(t[-1])
    t0 = t1 - window_s
    quiet_check(t, vin, t0, t1, VIN_STEADY_V, "vin in the last window")
    pp = quiet_check(t, vout, t0, t1, QUIET_DC_V, "vout in the last window")
    return {"vout": time_mean(t, vout, t0, t1), "vout_pp_mv": pp * 1e3}


def iq_figures(t: np.ndarray, vout: np.ndarray, iin: np.ndarray, window_s: float = 5e-6,
               idec: np.ndarray | None = None, ien: np.ndarray | None = None) -> dict[str, float]:
    """iq_ua: time-weighted mean of the input current over the last window_s, in uA;
    with idec (the current into the trim decoder's supply from vout, part of iin),
    idec_na, its mean over the same window in nA; with ien (the current into the
    enable's supply from the input, part of iin), ien_na, the same.

    No figure if vout moves more than 2 mV p-p in the window (R6), if its mean
    is outside 1.2 V +/- 30 mV (a dead or unregulated circuit draws little
    current), or if the mean input current is not positive (drawn from the
    input).
    """
    t1 = float(t[-1])
    t0 = t1 - window_s
    quiet_check(t, vout, t0, t1, QUIET_DC_V, "vout in the last window")
    v = time_mean(t, vout, t0, t1)
    if abs(v - VOUT_NOMINAL) > VOUT_OP_TOLERANCE:
        raise FigureError(f"vout = {v:.6g} V in the last window is outside {VOUT_NOMINAL:g} V "
                          f"+/- {VOUT_OP_TOLERANCE * 1e3:g} mV: not regulating")
    i = time_mean(t, iin, t0, t1)
    if not i > 0:
        raise FigureError(f"the mean input current is {i:.6g} A: not a current drawn from the input")
    out = {"iq_ua": i * 1e6}
    if idec is not None:
        d = time_mean(t, idec, t0, t1)
        if not 0 <= d < i:
            raise FigureError(f"the decoder's mean supply current is {d:.6g} A: not a current "
                              f"drawn from vout within the input's {i:.6g} A")
        out["idec_na"] = d * 1e9
    if ien is not None:
        e = time_mean(t, ien, t0, t1)
        if not 0 <= e < i:
            raise FigureError(f"the enable's mean supply current is {e:.6g} A: not a current "
                              f"drawn from the input within the input's {i:.6g} A")
        out["ien_na"] = e * 1e9
    return out


def regulated_check(level: float, what: str) -> None:
    """FigureError unless a settled level lies within 1.164 to 1.236 V.

    A dead or unregulated output is quiet too, and a flat 0 V would read no
    undershoot and no line drop: excursions are judged only from a regulating
    output.
    """
    if not REGULATED_MIN <= level <= REGULATED_MAX:
        raise FigureError(f"{what} is {level:.6g} V, outside {REGULATED_MIN:g} to {REGULATED_MAX:g} V: "
                          f"the output is not regulating")


def step_excursions(t: np.ndarray, v: np.ndarray, t_edge: float, t_next: float,
                    pre_window: float = STEP_WINDOW, quiet: float = QUIET_STEP_V,
                    label: str = "edge") -> dict[str, float]:
    """Excursions of v after one load edge.

    pre: time-weighted mean of v over the pre_window before t_edge (which must
    be quiet within `quiet` p-p, R6). dip = pre - min v and rise = max v - pre
    over [t_edge, t_next], each floored at 0 (an output that never goes below
    its pre-edge level has no dip). All in V.
    """
    t0 = t_edge - pre_window
    quiet_check(t, v, t0, t_edge, quiet, f"vout before the {label}")
    pre = time_mean(t, v, t0, t_edge)
    regulated_check(pre, f"vout before the {label}")
    _, vw = window(t, v, t_edge, t_next, label=f"the interval after the {label}")
    return {"pre": pre, "dip": max(0.0, pre - float(np.min(vw))), "rise": max(0.0, float(np.max(vw)) - pre)}


def settling_time(t: np.ndarray, v: np.ndarray, t_start: float, t_stop: float,
                  final: float, band: float) -> float:
    """Time from t_start until v stays within final +/- band up to t_stop (s).

    The end of the last excursion outside the band, interpolated on the
    linear waveform between the last sample outside and the next; 0 when no
    sample in [t_start, t_stop] is outside. FigureError if v is still outside
    at t_stop.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.flatnonzero((t >= t_start) & (t <= t_stop))
    out = np.abs(v[idx] - final) > band
    if not np.any(out):
        return 0.0
    k = int(idx[np.flatnonzero(out)[-1]])
    if k == idx[-1]:
        raise FigureError(f"vout is still outside {final:.6g} V +/- {band * 1e3:.4g} mV at {t_stop:.6g} s")
    level = final + math.copysign(band, v[k] - final)
    frac = (v[k] - level) / (v[k] - v[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]) - t_start)


def turning_points(v: np.ndarray, h: float = RING_HYSTERESIS_V) -> list[int]:
    """Indices of the confirmed turning points of v, a zig-zag with hysteresis h.

    A turning point is a sample where v's slope changes sign, and only a turn
    of more than h counts: a maximum is confirmed once v has fallen more than
    h below it, a minimum once v has risen more than h above it. Smaller
    turns (noise, the simulator's steps) are passed over.

    - Until the first turn the direction is unknown: the running highest and
      lowest samples are tracked, and whichever of them v first leaves by
      more than h is the first turning point, unless it is the first sample
      (the window's start is no turning point).
    - After that, the extreme in the current direction is tracked and
      confirmed when v turns back by more than h.
    - The last extreme is never confirmed unless v turns back from it: a
      waveform that settles monotonically after its last turn adds no
      turning point (a settled end is no turning point).

    Only the samples are read, in order; their times are not, so ngspice's
    uneven steps need no resampling. Returns the indices in order; the values
    alternate between maxima and minima.
    """
    v = np.asarray(v, dtype=float)
    tps: list[int] = []
    if v.size == 0:
        return tps
    state = 0                      # 0: no direction yet; 1: rising; -1: falling
    hi = lo = float(v[0])
    hi_i = lo_i = 0
    ext, ext_i = hi, 0             # extreme of the current direction
    for i in range(1, v.size):
        x = float(v[i])
        if state == 0:
            if x > hi:
                hi, hi_i = x, i
            if x < lo:
                lo, lo_i = x, i
            if x < hi - h:                 # fell from the highest sample so far
                if hi_i > 0:
                    tps.append(hi_i)
                state, ext, ext_i = -1, x, i
            elif x > lo + h:               # rose from the lowest sample so far
                if lo_i > 0:
                    tps.append(lo_i)
                state, ext, ext_i = 1, x, i
        elif state == 1:
            if x > ext:
                ext, ext_i = x, i
            elif x < ext - h:              # a maximum, confirmed
                tps.append(ext_i)
                state, ext, ext_i = -1, x, i
        else:
            if x < ext:
                ext, ext_i = x, i
            elif x > ext + h:              # a minimum, confirmed
                tps.append(ext_i)
                state, ext, ext_i = 1, x, i
    return tps


def ring_after_recovery(v: np.ndarray, h: float = RING_HYSTERESIS_V) -> float:
    """Ringing of one edge's response: the largest swing after the first recovery (V).

    With tp0, tp1, ... the confirmed turning points of v (`turning_points`),
    tp0 is the first extreme after the edge and tp0 -> tp1 the first
    recovery; the ring is the largest |v(tp_k+1) - v(tp_k)| for k >= 1, and 0
    when v turns fewer than three times. v holds the samples of the window
    that starts at the edge, in time order.
    """
    v = np.asarray(v, dtype=float)
    tps = turning_points(v, h)
    if len(tps) < 3:
        return 0.0
    values = v[np.asarray(tps[1:])]
    return float(np.max(np.abs(np.diff(values))))


def load_step_figures(t: np.ndarray, v: np.ndarray, t_up: float, t_down: float,
                      edge: float = 500e-9) -> dict[str, float]:
    """Load-step figures, mV and us: 50 uA -> 5 mA from t_up, back from t_down.

    Each edge is judged against the level settled before it: pre = mean of
    vout over the 2 us before the edge. After the rising-load edge, over
    [t_up, t_down]: dip_up, rise_up; after the release, over [t_down, end]:
    dip_down, rise_down. undershoot_mv = max(dip_up, dip_down) and
    overshoot_mv = max(rise_up, rise_down): the largest excursion below and
    above its pre-edge level after either edge (R12). settle_up_us and
    settle_down_us: from the edge's start until vout stays within 1 mV of the
    mean of the last 2 us before the next edge (or the run's end).

    peak_v: the highest vout from the load edge's start to the run's end, in V,
    an absolute level (review E1: the rail feeds sg13_lv circuits and must stay
    at or under 1.320 V after either edge).

    Ringing (review D1): ring_up_mv over [t_up, t_down] and ring_down_mv over
    [t_down, end], each the largest swing of vout between successive turning
    points after the edge's first recovery (`ring_after_recovery`: turns
    under 1 mV ignored, the window's start and a settled end are no turning
    points); ring_mv is the larger. The opposite-direction excursions
    (rise_up, dip_down) read 0 for a ring that stays on one side of the
    pre-edge level; ring_mv reads its swings.

    No figure if vout moves more than 1 mV p-p in the 2 us before either edge
    or in the last 2 us of the run (R6; a limit cycle started by the release
    must not pass), or if the windows overlap the edges.
    """
    t_end = float(t[-1])
    if not t_up + edge + STEP_WINDOW <= t_down:
        raise FigureError(f"--t-down {t_down:.6g} s leaves no {STEP_WINDOW * 1e6:g} us window after the "
                          f"first edge ({t_up:.6g} s + {edge:.6g} s)")
    if not t_down + edge + STEP_WINDOW <= t_end:
        raise FigureError(f"the run ends at {t_end:.6g} s, leaving no {STEP_WINDOW * 1e6:g} us window "
                          f"after the release ({t_down:.6g} s + {edge:.6g} s)")
    up = step_excursions(t, v, t_up, t_down, label="load edge")
    down = step_excursions(t, v, t_down, t_end, label="release")
    quiet_check(t, v, t_end - STEP_WINDOW, t_end, QUIET_STEP_V, "vout at the end of the run")
    final_up = time_mean(t, v, t_down - STEP_WINDOW, t_down)
    final_down = time_mean(t, v, t_end - STEP_WINDOW, t_end)
    settle_up = settling_time(t, v, t_up, t_down, final_up, STEP_SETTLE_BAND)
    settle_down = settling_time(t, v, t_down, t_end, final_down, STEP_SETTLE_BAND)
    _, v_up = window(t, v, t_up, t_down, label="the interval after the load edge")
    _, v_down = window(t, v, t_down, t_end, label="the interval after the release")
    ring_up = ring_after_recovery(v_up)
    ring_down = ring_after_recovery(v_down)
    peak = max(float(np.max(v_up)), float(np.max(v_down)))
    return {
        "undershoot_mv": max(up["dip"], down["dip"]) * 1e3,
        "overshoot_mv": max(up["rise"], down["rise"]) * 1e3,
        "dip_up_mv": up["dip"] * 1e3,
        "rise_up_mv": up["rise"] * 1e3,
        "dip_down_mv": down["dip"] * 1e3,
        "rise_down_mv": down["rise"] * 1e3,
        "settle_up_us": settle_up * 1e6,
        "settle_down_us": settle_down * 1e6,
        "ring_up_mv": ring_up * 1e3,
        "ring_down_mv": ring_down * 1e3,
        "ring_mv": max(ring_up, ring_down) * 1e3,
        "peak_v": peak,
    }


def release_figures(t: np.ndarray, v: np.ndarray, t_release: float, edge: float,
                    code: float = 0.0) -> dict[str, float]:
    """Figures of one release (benches/release_edges.sp): 5 mA to a light load from t_release.

    The load falls over `edge` seconds from t_release; the run must end at
    least 2 us after the edge. pre: mean of vout over the 2 us before
    t_release, which must be quiet within 1 mV p-p, as must the last 2 us of
    the run; both levels must lie within 30 mV of the trim code's nominal
    output (`trim_code_vout`: the output is regulating at that code, the band
    of the loop bench's operating-point check), so a dead output or one at
    another code gives no figure.

    peak_v: the highest vout from t_release to the run's end, in V, an absolute
    level (the rail feeds sg13_lv circuits: at most 1.320 V at any code).
    rise_mv: peak_v - pre. ring_mv: the largest swing between turning points
    after the first recovery (`ring_after_recovery`, as load_step's ring), over
    the same window. final_v: the mean of the last 2 us.
    """
    t_end = float(t[-1])
    if not edge > 0:
        raise FigureError(f"--edge {edge!r} is not a positive duration")
    if not t_release - STEP_WINDOW >= float(t[0]):
        raise FigureError(f"--t-release {t_release:.6g} s leaves no {STEP_WINDOW * 1e6:g} us window before it")
    if not t_release + edge + STEP_WINDOW <= t_end:
        raise FigureError(f"the run ends at {t_end:.6g} s, leaving no {STEP_WINDOW * 1e6:g} us window "
                          f"after the release ({t_release:.6g} s + {edge:.6g} s)")
    nominal = trim_code_vout(code)
    quiet_check(t, v, t_release - STEP_WINDOW, t_release, QUIET_STEP_V, "vout before the release")
    quiet_check(t, v, t_end - STEP_WINDOW, t_end, QUIET_STEP_V, "vout at the end of the run")
    pre = time_mean(t, v, t_release - STEP_WINDOW, t_release)
    final = time_mean(t, v, t_end - STEP_WINDOW, t_end)
    for level, what in ((pre, "vout before the release"), (final, "vout at the end of the run")):
        if abs(level - nominal) > VOUT_OP_TOLERANCE:
            raise FigureError(f"{what} is {level:.6g} V, more than {VOUT_OP_TOLERANCE * 1e3:g} mV from "
                              f"{nominal:.6g} V, code {code:g}'s nominal output: the output is not regulating")
    _, vw = window(t, v, t_release, t_end, label="the interval after the release")
    peak = float(np.max(vw))
    return {
        "peak_v": peak,
        "rise_mv": (peak - pre) * 1e3,
        "ring_mv": ring_after_recovery(vw) * 1e3,
        "final_v": final,
    }


REL_TRIP_SINK = 10e-6        # A: the sink at which rel_trip reads the level term's trip point
REL_DRIVE_STEP = 25e-3       # V of fb past the trip at which rel_trip reads the drive
REL_REST_RANGE = (0.2e-6, 1.2e-6)   # A: the tail's supply current at fb = ref when the bias runs
REL_REF = 1.0                # V: the bench's ref


def rel_trip_figures(vfb: np.ndarray, isink: np.ndarray, irel: np.ndarray,
                     ref: float = REL_REF) -> dict[str, float]:
    """The level term's trip point, drive and rest currents from a DC sweep of fb (benches/rel_trip.sp).

    vfb rising; isink the current sunk from vout, irel the path's supply
    current, in A. trip_fb_mv: fb - ref where isink first rises through
    10 uA, interpolated; trip_mv: the same at the output for the reset code
    (fb is 5/6 of vout there); drive_ua: isink 25 mV of fb past the trip;
    sink_rest_na and rest_ua: isink and irel at fb = ref (interpolated).
    FigureError if the sweep is not rising or does not span ref to the drive
    point, if the sink is already at 10 uA at the sweep's start or at ref, if
    it never reaches it, or if irel at ref lies outside 0.2 to 1.2 uA (a dead
    bias reads no trip).
    """
    vfb = np.asarray(vfb, dtype=float)
    isink = np.asarray(isink, dtype=float)
    irel = np.asarray(irel, dtype=float)
    if vfb.size < 3 or np.any(np.diff(vfb) <= 0):
        raise FigureError("fb's sweep is not rising")
    if not vfb[0] < ref < vfb[-1]:
        raise FigureError(f"fb's sweep, {vfb[0]:.6g} to {vfb[-1]:.6g} V, does not span ref ({ref:g} V)")
    rest = float(np.interp(ref, vfb, irel))
    if not REL_REST_RANGE[0] <= rest <= REL_REST_RANGE[1]:
        raise FigureError(f"the supply current at fb = ref is {rest:.4g} A, outside "
                          f"{REL_REST_RANGE[0]:g} to {REL_REST_RANGE[1]:g} A: the bias does not run")
    sink_rest = float(np.interp(ref, vfb, isink))
    if isink[0] >= REL_TRIP_SINK or sink_rest >= REL_TRIP_SINK:
        raise FigureError(f"the sink is at {max(isink[0], sink_rest):.4g} A at or below ref: the level "
                          f"term is on at rest")
    above = np.flatnonzero(isink >= REL_TRIP_SINK)
    if above.size == 0:
        raise FigureError(f"the sink never reaches {REL_TRIP_SINK * 1e6:g} uA over the sweep")
    k = int(above[0])
    frac = (REL_TRIP_SINK - isink[k - 1]) / (isink[k] - isink[k - 1])
    trip = float(vfb[k - 1] + frac * (vfb[k] - vfb[k - 1]))
    at = trip + REL_DRIVE_STEP
    if at > vfb[-1]:
        raise FigureError(f"the sweep ends at {vfb[-1]:.6g} V, before the drive point {at:.6g} V")
    return {
        "trip_fb_mv": (trip - ref) * 1e3,
        "trip_mv": (trip - ref) * 1e3 * 6 / 5,
        "drive_ua": float(np.interp(at, vfb, isink)) * 1e6,
        "sink_rest_na": sink_rest * 1e9,
        "rest_ua": rest * 1e6,
    }


def line_drop(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, t_ramp_start: float,
              t_ramp_end: float, vin_high: float = 2.0, vin_low: float = 1.5) -> dict[str, float]:
    """drop_mv: the largest |vout(t) - v0| for t >= t_ramp_start, in mV (a rise counts as a fall).

    v0 = mean vout over the 2 us before the ramp, which must be quiet within
    2 mV p-p; the last 2 us of the run, after the ramp's end, must be quiet
    too (settled). The input must sit within 10 mV of vin_high before the ramp
    and of vin_low at the end, so that the figure covers the whole fall.
    """
    t_end = float(t[-1])
    if not t_ramp_start < t_ramp_end <= t_end - STEP_WINDOW:
        raise FigureError(f"the ramp {t_ramp_start:.6g} to {t_ramp_end:.6g} s leaves no "
                          f"{STEP_WINDOW * 1e6:g} us window before the run's end at {t_end:.6g} s")
    t0 = t_ramp_start - STEP_WINDOW
    quiet_check(t, vout, t0, t_ramp_start, QUIET_DC_V, "vout before the input ramp")
    quiet_check(t, vout, t_end - STEP_WINDOW, t_end, QUIET_DC_V, "vout at the end of the run")
    vin_before = time_mean(t, vin, t0, t_ramp_start)
    vin_after = time_mean(t, vin, t_end - STEP_WINDOW, t_end)
    if abs(vin_before - vin_high) > LINE_VIN_TOLERANCE or abs(vin_after - vin_low) > LINE_VIN_TOLERANCE:
        raise FigureError(f"the input goes from {vin_before:.6g} V to {vin_after:.6g} V, not from "
                          f"{vin_high:g} V to {vin_low:g} V (+/- {LINE_VIN_TOLERANCE * 1e3:g} mV)")
    v0 = time_mean(t, vout, t0, t_ramp_start)
    regulated_check(v0, "vout before the input ramp")
    _, vw = window(t, vout, t_ramp_start, t_end, label="the run after the ramp's start")
    return {"drop_mv": float(np.max(np.abs(vw - v0))) * 1e3}


def startup_settle(t: np.ndarray, vout: np.ndarray, t_ramp_start: float,
                   ramp: float = 10e-6) -> dict[str, float]:
    """settle_us: from the start of the input ramp until vout stays within 2% of final, in us;
    peak_v: the highest vout from the ramp's start to the run's end, in V (review E2).

    final = mean vout over the last 5 us, which must be quiet within 2 mV
    p-p and lie within 1.164 to 1.236 V (a regulator stuck at its input, or
    still moving, gives no figure); the last 5 us must start after the ramp
    ends. The settling instant is the end of the last excursion outside
    final +/- 2% (`settling_time`). vout must be outside that band at the
    ramp's start: a run in which the output is already at its final level
    before the input ramps is no start-up, and gives no figure.
    """
    t_end = float(t[-1])
    t0 = t_end - STARTUP_FINAL_WINDOW
    if not t_ramp_start + ramp <= t0:
        raise FigureError(f"the run ends at {t_end:.6g} s, leaving no {STARTUP_FINAL_WINDOW * 1e6:g} us "
                          f"window after the ramp's end ({t_ramp_start:.6g} s + {ramp:.6g} s)")
    if t_ramp_start < t[0]:
        raise FigureError(f"--t-ramp-start {t_ramp_start:.6g} s is before the run starts ({t[0]:.6g} s)")
    quiet_check(t, vout, t0, t_end, QUIET_DC_V, "vout in the last 5 us")
    final = time_mean(t, vout, t0, t_end)
    if not STARTUP_FINAL_MIN <= final <= STARTUP_FINAL_MAX:
        raise FigureError(f"final vout = {final:.6g} V is outside {STARTUP_FINAL_MIN:g} to "
                          f"{STARTUP_FINAL_MAX:g} V: the regulator did not start")
    band = STARTUP_BAND * final
    v_start = float(np.interp(t_ramp_start, t, vout))
    if abs(v_start - final) <= band:
        raise FigureError(f"vout = {v_start:.6g} V at the ramp's start is already within 2% of final "
                          f"({final:.6g} V): no start-up to time")
    _, v_run = window(t, vout, t_ramp_start, t_end, label="the run from the ramp's start")
    return {"settle_us": settling_time(t, vout, t_ramp_start, t_end, final, band) * 1e6,
            "peak_v": float(np.max(v_run))}


# --------------------------------------------------------------------------
# The enable: off current and the start from en


def iq_off_figures(t: np.ndarray, vout: np.ndarray, iin: np.ndarray,
                   window_s: float = OFF_WINDOW) -> dict[str, float]:
    """iq_off_na: time-weighted mean of the input current over the last window_s, in nA;
    vout_off_mv: the mean of vout there, in mV.

    For the regulator with en low. While vout's mean in the window is below
    0.1 V (the regulator off), the figure is given only if vout is quiet
    within 2 mV p-p there (R6) and the current is settled: the mean over the
    window's second half must lie within 10 % (or 0.5 nA, whichever is
    larger) of the first half's. A current that falls slowly (capacitances
    charging through off devices) passes, and the figure then bounds the
    settled current from above; a rising one is refused. Those checks guard
    the figure of an off regulator, where a reading taken too early could
    pass falsely. A regulator that is not off with en low (vout 0.1 V or
    more: running, or relaxing between on and off) gives the mean current it
    draws in the window, however vout moves: that current is its off current
    and fails the rows by itself. No figure if the mean current is not
    positive (drawn from the input).
    """
    t1 = float(t[-1])
    t0 = t1 - window_s
    v = time_mean(t, vout, t0, t1, label="the last window")
    if v < OFF_VOUT_MAX:
        quiet_check(t, vout, t0, t1, QUIET_DC_V, "vout in the last window")
        tm = 0.5 * (t0 + t1)
        i1 = time_mean(t, iin, t0, tm, label="the window's first half")
        i2 = time_mean(t, iin, tm, t1, label="the window's second half")
        if abs(i2 - i1) > max(OFF_SETTLED_REL * abs(i1), OFF_SETTLED_ABS):
            raise FigureError(f"the input current is not settled: {i1 * 1e9:.4g} nA then {i2 * 1e9:.4g} nA "
                              f"over the two halves of the last window")
    i = time_mean(t, iin, t0, t1)
    if not i > 0:
        raise FigureError(f"the mean input current is {i:.6g} A: not a current drawn from the input")
    return {"iq_off_na": i * 1e9, "vout_off_mv": v * 1e3}


def enable_figures(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, t_en: float) -> dict[str, float]:
    """settle_us and peak_v of a start from en's rising edge at t_en, with the input present.

    Before the edge (the 5 us before t_en) the input must be steady within
    1 mV p-p and vout off: quiet within 2 mV p-p and below 0.1 V. final = mean
    vout over the last 5 us of the run, quiet within 2 mV p-p and within 1.164
    to 1.236 V (the regulator started). settle_us: from t_en until vout
    stays within final +/- 2 % (`settling_time`); peak_v: the highest vout
    from t_en to the run's end, in V.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    t_end = float(t[-1])
    t0 = t_end - STARTUP_FINAL_WINDOW
    if not t_en - ENABLE_PRE_WINDOW >= t[0]:
        raise FigureError(f"--t-en {t_en:.6g} s leaves no {ENABLE_PRE_WINDOW * 1e6:g} us before it in the run")
    if not t_en < t0:
        raise FigureError(f"the run ends at {t_end:.6g} s, leaving no {STARTUP_FINAL_WINDOW * 1e6:g} us "
                          f"window after en's edge at {t_en:.6g} s")
    tp = t_en - ENABLE_PRE_WINDOW
    quiet_check(t, vin, tp, t_en, VIN_STEADY_V, "vin before en's edge")
    quiet_check(t, vout, tp, t_en, QUIET_DC_V, "vout before en's edge")
    v_pre = time_mean(t, vout, tp, t_en)
    if not v_pre < OFF_VOUT_MAX:
        raise FigureError(f"vout = {v_pre:.6g} V before en's edge is not below {OFF_VOUT_MAX:g} V: "
                          f"the regulator was not off, so this is no start from en")
    quiet_check(t, vout, t0, t_end, QUIET_DC_V, "vout in the last 5 us")
    final = time_mean(t, vout, t0, t_end)
    if not STARTUP_FINAL_MIN <= final <= STARTUP_FINAL_MAX:
        raise FigureError(f"final vout = {final:.6g} V is outside {STARTUP_FINAL_MIN:g} to "
                          f"{STARTUP_FINAL_MAX:g} V: the regulator did not start")
    settle = settling_time(t, vout, t_en, t_end, final, STARTUP_BAND * final)
    _, vw = window(t, vout, t_en, t_end, label="the run after en's edge")
    return {"settle_us": settle * 1e6, "peak_v": float(np.max(vw))}


def ilim_onset(t: np.ndarray, vout: np.ndarray, iload: np.ndarray, t_ramp: float) -> dict[str, float]:
    """ilim_onset_ma: the load at which vout falls for good 2 % below its 0 mA level, in mA.

    level = mean vout over the 5 us before the load ramp starts at t_ramp,
    which must be quiet within 1 mV p-p and regulating (1.164 to 1.236 V).
    The onset is the last time after t_ramp at which vout falls through 98 %
    of level, interpolated between samples; iload (the sink's current, A) is
    read at that time. No figure if vout is never at or above 98 % after
    t_ramp, if it does not end below it (the limit never acted within the
    ramp), if it is not quiet within 1 mV p-p in the last 2 us of the run (a
    limit cycle while limiting), or if it turns by more than 1 mV more than
    six times between t_ramp and the onset (`turning_points`: a loop that
    rings or cycles on the way down turns at every period; the regulator's
    own response to the ramp's corners and its load regulation turn it a
    few times, 3 at tt).
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    iload = np.asarray(iload, dtype=float)
    t_end = float(t[-1])
    quiet_check(t, vout, t_ramp - ILIM_LEVEL_WINDOW, t_ramp, QUIET_STEP_V, "vout at 0 mA before the ramp")
    level = time_mean(t, vout, t_ramp - ILIM_LEVEL_WINDOW, t_ramp)
    regulated_check(level, "vout at 0 mA before the ramp")
    quiet_check(t, vout, t_end - STEP_WINDOW, t_end, QUIET_STEP_V, "vout at the end of the run")
    threshold = (1 - ILIM_ONSET_DROP) * level
    idx = np.flatnonzero(t >= t_ramp)
    above = vout[idx] >= threshold
    if not np.any(above):
        raise FigureError(f"vout is below {threshold:.6g} V (98 % of its 0 mA level) from the ramp's start")
    k = int(idx[np.flatnonzero(above)[-1]])
    if k == idx[-1]:
        raise FigureError(f"vout is still at or above {threshold:.6g} V (98 % of its 0 mA level) at the run's "
                          f"end: the limit did not act within the ramp")
    turns = turning_points(vout[idx[0]:k + 1])
    if len(turns) > ILIM_ONSET_TURNS:
        raise FigureError(f"vout turns {len(turns)} times by more than {RING_HYSTERESIS_V * 1e3:g} mV between "
                          f"the ramp's start and the onset (at most {ILIM_ONSET_TURNS}): not a quiet onset")
    frac = (vout[k] - threshold) / (vout[k] - vout[k + 1])
    onset = iload[k] + frac * (iload[k + 1] - iload[k])
    return {"ilim_onset_ma": float(onset) * 1e3, "ilim_level_v": level}


def ilim_short(t: np.ndarray, vout: np.ndarray, iin: np.ndarray, t_short: float,
               t_release: float) -> dict[str, float]:
    """Figures of a short on vout from t_short to t_release, and of its removal.

    ilim_short_ma: mean input current over the last 2 us of the short, in mA;
    there vout must be quiet within 1 mV p-p (load_step's check) and the input
    current within 0.1 mA p-p (no limit cycle), and vout below 0.5 V (the
    short was applied). ilim_recover_us: from t_release until vout stays
    within 2 % of its settled level (mean of the last 5 us, quiet within 1 mV
    p-p and regulating). ilim_recover_peak_v: the highest vout after
    t_release. No figure unless vout before the short (the 2 us before
    t_short) is quiet within 1 mV p-p and regulating.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    iin = np.asarray(iin, dtype=float)
    t_end = float(t[-1])
    if not t_short + STEP_WINDOW <= t_release:
        raise FigureError(f"the short {t_short:.6g} to {t_release:.6g} s leaves no "
                          f"{STEP_WINDOW * 1e6:g} us window to read")
    if not t_release + ILIM_LEVEL_WINDOW < t_end:
        raise FigureError(f"the run ends at {t_end:.6g} s, leaving no {ILIM_LEVEL_WINDOW * 1e6:g} us window "
                          f"after the short's removal at {t_release:.6g} s")
    t0 = t_short - STEP_WINDOW
    quiet_check(t, vout, t0, t_short, QUIET_STEP_V, "vout before the short")
    regulated_check(time_mean(t, vout, t0, t_short), "vout before the short")
    t1 = t_release - STEP_WINDOW
    quiet_check(t, vout, t1, t_release, QUIET_STEP_V, "vout in the short")
    quiet_check(t, iin, t1, t_release, ILIM_QUIET_I, "the input current in the short")
    v_short = time_mean(t, vout, t1, t_release)
    if v_short > ILIM_SHORT_VOUT_MAX:
        raise FigureError(f"vout in the short is {v_short:.6g} V, above {ILIM_SHORT_VOUT_MAX:g} V: "
                          f"the output was not shorted")
    i_short = time_mean(t, iin, t1, t_release)
    t2 = t_end - ILIM_LEVEL_WINDOW
    quiet_check(t, vout, t2, t_end, QUIET_STEP_V, "vout in the last 5 us")
    final = time_mean(t, vout, t2, t_end)
    regulated_check(final, "vout in the last 5 us")
    recover = settling_time(t, vout, t_release, t_end, final, ILIM_RECOVER_BAND * final)
    _, vw = window(t, vout, t_release, t_end, label="the run after the short's removal")
    return {"ilim_short_ma": i_short * 1e3, "ilim_short_vout_mv": v_short * 1e3,
            "ilim_recover_us": recover * 1e6, "ilim_recover_peak_v": float(np.max(vw))}


# --------------------------------------------------------------------------
# The trim (issue 12)


def trim_code_vout(code: int, vout_reset: float = VOUT_NOMINAL) -> float:
    """Nominal output at a trim code, from the divider's design values.

    Tap j = code + 32 of sescap_pass's divider: RA main units above t[0], 64
    fine units from t[0] to t[64], RB main units below; the tap's ratio is
    beta(j) = (RB Rm + (64 - j) Rf) / ((RA + RB) Rm + 64 Rf), and the loop
    makes vout = vref / beta, so vout(code) = vout_reset beta(32) / beta(j).
    Used to centre the loop bench's operating-point check at the code's own
    output (code 0 gives vout_reset). FigureError for a code outside -32..+31
    or not an integer.
    """
    if code != int(code) or not TRIM_CODE_MIN <= code < TRIM_CODE_MIN + TRIM_CODES:
        raise FigureError(f"trim code {code!r} is not an integer from {TRIM_CODE_MIN} to "
                          f"{TRIM_CODE_MIN + TRIM_CODES - 1}")

    def beta(j: int) -> float:
        below = DIVIDER_RB_UNITS * DIVIDER_RM_OHM + (TRIM_CODES - j) * DIVIDER_RF_OHM
        total = (DIVIDER_RA_UNITS + DIVIDER_RB_UNITS) * DIVIDER_RM_OHM + TRIM_CODES * DIVIDER_RF_OHM
        return below / total

    return vout_reset * beta(-TRIM_CODE_MIN) / beta(int(code) - TRIM_CODE_MIN)


def scan_read_window(t0: float, thold: float, k: int, window_s: float = SCAN_WINDOW,
                     guard: float = SCAN_GUARD) -> tuple[float, float]:
    """The window [start, end] in which the k-th code of a scan (k = 0 for code -32) is read.

    The scan holds code TRIM_CODE_MIN + k from t0 + k thold to t0 + (k + 1) thold;
    the window is the last window_s of it that ends guard before the next edge.
    """
    end = t0 + (k + 1) * thold - guard
    return end - window_s, end


def trim_scan_levels(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, t0: float, thold: float,
                     codes: int = TRIM_CODES) -> tuple[np.ndarray, float]:
    """vout at each code of a scan: its time-weighted mean over the code's window (V).

    Returns (levels, drift): levels[k] for code -32 + k, and the largest
    |level - mean over the window just before| over the codes (V). Checks,
    each a FigureError: the run covers every hold; the input is steady within
    1 mV p-p from t0 to the last window's end; at every code vout is quiet
    within SCAN_QUIET_V p-p in its window, its level differs from the window
    before by at most SCAN_DRIFT_V (settled: a tail still moving fails), and
    it lies within 1.10 to 1.30 V (a regulating output). thold must leave room
    for both windows and the guard.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if not thold >= 2 * SCAN_WINDOW + SCAN_GUARD:
        raise FigureError(f"a hold of {thold:.6g} s leaves no room for two {SCAN_WINDOW * 1e6:g} us windows "
                          f"and the {SCAN_GUARD * 1e6:g} us guard")
    last = scan_read_window(t0, thold, codes - 1)[1]
    if t0 < t[0] or last > t[-1]:
        raise FigureError(f"the scan from {t0:.6g} s, {codes} holds of {thold:.6g} s, reaches outside the run "
                          f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    quiet_check(t, vin, t0, last, VIN_STEADY_V, "vin during the scan")
    levels = np.empty(codes)
    drift = 0.0
    for k in range(codes):
        code = TRIM_CODE_MIN + k
        a, b = scan_read_window(t0, thold, k)
        label = f"vout at code {code:+d}"
        quiet_check(t, vout, a, b, SCAN_QUIET_V, label)
        level = time_mean(t, vout, a, b, label=label)
        before = time_mean(t, vout, a - SCAN_WINDOW, a, label=f"{label}, the window before")
        if abs(level - before) > SCAN_DRIFT_V:
            raise FigureError(f"{label} is not settled: {(level - before) * 1e6:.4g} uV from the window "
                              f"before, at most {SCAN_DRIFT_V * 1e6:g} uV")
        if not SCAN_LEVEL_MIN <= level <= SCAN_LEVEL_MAX:
            raise FigureError(f"{label} is {level:.6g} V, outside {SCAN_LEVEL_MIN:g} to {SCAN_LEVEL_MAX:g} V: "
                              f"the output is not regulating")
        levels[k] = level
        drift = max(drift, abs(level - before))
    return levels, drift


def trim_step_figures(levels: np.ndarray) -> dict[str, float]:
    """Range, steps and monotonicity of the output over the codes -32 .. +31 (levels in V, in code order).

    - range_up_mv: output at +31 minus output at 0; range_down_mv: output at
      0 minus output at -32; range_mv: the lesser of the two.
    - step_max_mv, step_min_mv: the largest and the least of the 63 steps
      level[k + 1] - level[k] between adjacent codes.
    - nonmonotonic_steps: how many of those steps are at or below 0.
    - vout_code0_v: the output at code 0, the reset code.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TRIM_CODES,):
        raise FigureError(f"{levels.size} levels: one for each of the {TRIM_CODES} codes expected")
    zero = -TRIM_CODE_MIN
    steps = np.diff(levels)
    up = levels[-1] - levels[zero]
    down = levels[zero] - levels[0]
    return {"range_up_mv": up * 1e3, "range_down_mv": down * 1e3, "range_mv": min(up, down) * 1e3,
            "step_max_mv": float(np.max(steps)) * 1e3, "step_min_mv": float(np.min(steps)) * 1e3,
            "nonmonotonic_steps": float(np.count_nonzero(steps <= 0)),
            "vout_code0_v": float(levels[zero])}


def trim_switch_figures(t: np.ndarray, fb: np.ndarray, vout: np.ndarray, sel: np.ndarray,
                        taps: np.ndarray, istr: np.ndarray, ron: np.ndarray, t0: float,
                        thold: float) -> dict[str, float]:
    """The tap switches at every code of a scan: drive of the selected one and of the others, and leakage.

    Inputs on the scan's switch file (a uniform time grid): fb, vout; sel[j]
    and taps[j], the select line sel_n[j] and the tap t[j] of switch j (64
    each); istr, the divider's string current, and ron, the on resistance of
    a selected switch at this fb and vout (the deck's two replica probes).
    Code -32 + k selects switch k. Over the samples of each code's window
    (`scan_read_window`, at least three):

    - sel_on_vsg_min_v: least v(fb) - v(sel_n[k]) of the selected switch, its
      source-to-gate voltage (the switch's source is fb, its body vout).
    - off_vsg_max_v: largest v(fb) - v(sel_n[j]) over the other 63 switches.
    - leak_shift_max_uv: the largest |output shift| that the leakage into fb
      causes. The off switches' channel and junction currents and the
      amplifier's input current meet at fb, a gate, and leave through the
      selected switch into its tap: i = (v(fb) - v(t[k])) / ron. On its way
      it raises fb above the tap by i ron and the tap itself by i Rth, where
      Rth = R_above R_below / R_string is the divider's resistance seen at the
      tap, R_above = (vout - v(t[k])) / istr and R_below = v(t[k]) / istr.
      The loop holds v(fb), so x vout = v(fb) - i (ron + Rth) with
      x = v(t[k]) / vout, and the output moves by -i (ron + Rth) / x against
      a divider with no leakage. Not in it: the off switches' drain
      junctions, which leak from their well (vout) into the other taps and
      move the string itself, not through the selected switch.
    - leak_i_max_pa: the largest |i|; ron_sel_max_ohm: the largest ron.

    FigureError if a window holds fewer than three samples, or ron or istr is
    not positive (a probe that reads nothing).
    """
    t = np.asarray(t, dtype=float)
    sel = np.asarray(sel, dtype=float)
    taps = np.asarray(taps, dtype=float)
    fb, vout, istr, ron = (np.asarray(a, dtype=float) for a in (fb, vout, istr, ron))
    if sel.shape != (TRIM_CODES, t.size) or taps.shape != (TRIM_CODES, t.size):
        raise FigureError(f"{TRIM_CODES} select lines and {TRIM_CODES} taps on the switch file's "
                          f"{t.size} points expected")
    on_min, off_max, shift_max, i_max, ron_max = math.inf, -math.inf, 0.0, 0.0, 0.0
    others = np.ones(TRIM_CODES, dtype=bool)
    for k in range(TRIM_CODES):
        code = TRIM_CODE_MIN + k
        a, b = scan_read_window(t0, thold, k)
        idx = np.flatnonzero((t >= a - SEL_GRID_SLACK) & (t <= b + SEL_GRID_SLACK))
        if idx.size < SCAN_MIN_SAMPLES:
            raise FigureError(f"the switch file holds {idx.size} samples in the window of code {code:+d} "
                              f"[{a:.6g}, {b:.6g}] s, at least {SCAN_MIN_SAMPLES} needed")
        if not np.all(ron[idx] > 0):
            raise FigureError(f"the switch probe's on resistance is not positive at code {code:+d}")
        if not np.all(istr[idx] > 0):
            raise FigureError(f"the divider's string current is not positive at code {code:+d}")
        on_min = min(on_min, float(np.min(fb[idx] - sel[k, idx])))
        others[:] = True
        others[k] = False
        off_max = max(off_max, float(np.max(fb[idx][None, :] - sel[others][:, idx])))
        vt = taps[k, idx]
        i = (fb[idx] - vt) / ron[idx]
        rth = (vout[idx] - vt) * vt / (vout[idx] * istr[idx])
        shift = -i * (ron[idx] + rth) * vout[idx] / vt
        shift_max = max(shift_max, float(np.max(np.abs(shift))))
        i_max = max(i_max, float(np.max(np.abs(i))))
        ron_max = max(ron_max, float(np.max(ron[idx])))
    return {"sel_on_vsg_min_v": on_min, "off_vsg_max_v": off_max, "leak_shift_max_uv": shift_max * 1e6,
            "leak_i_max_pa": i_max * 1e12, "ron_sel_max_ohm": ron_max}


def trim_leak_frac(leak_shift_max_uv: float, step_min_mv: float) -> float | None:
    """leak_shift_frac: the leakage's largest output shift over the least step (the issue's 'a tenth of a step').

    None where the least step is at or below 0: there is no least step to
    compare with, and the command leaves the figure out (its row then has no
    value and fails, as the monotonicity row does).
    """
    if not step_min_mv > 0:
        return None
    return leak_shift_max_uv * 1e-3 / step_min_mv


# --------------------------------------------------------------------------
# The enable's input ramps with en low, and its sweep of en (issue 16)

EN_RAMP_VIN_TOL = 0.01      # of vdd: the input reaches vdd, and starts and ends at 0, within this
EN_RAMP_MIN_POINTS = 100    # samples on each ramp of the input: a step too coarse to resolve a ramp is refused
EN_SWEEP_LEVEL_V = 0.6      # V: vout's crossing level, half the regulated output
EN_SWEEP_EN_TOL = 0.01      # of en's high level: en at the sweep's start, top and end
EN_SWEEP_PRE_S = 10e-6      # s: the window before the sweep in which vout must be off


def en_ramp_figures(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, vdd: float) -> dict[str, float]:
    """peak_v, peak_up_v, peak_down_v: the highest vout while the input ramps 0 -> vdd -> 0.

    For the regulator with en low. The input must start and end within 1 % of
    vdd of 0 and reach vdd within 1 %; it must stay at or above 99 % of vdd
    from the first sample there (t_hi0) to the last (t_hi1), one hold, and
    each ramp (from the last sample below 1 % of vdd before t_hi0 to t_hi0,
    and from t_hi1 to the first sample below 1 % after it) must hold at least
    `EN_RAMP_MIN_POINTS` samples. The run is split at the middle of the hold,
    t_mid = (t_hi0 + t_hi1) / 2: peak_up_v is the highest vout from the
    start to t_mid, peak_down_v from t_mid to the end (vout at t_mid
    interpolated into both), peak_v the higher of the two, all in V.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if not vdd > 0:
        raise FigureError(f"--vdd {vdd:.6g} V is not a positive input level")
    tol = EN_RAMP_VIN_TOL * vdd
    top = float(np.max(vin))
    if abs(top - vdd) > tol:
        raise FigureError(f"the input peaks at {top:.6g} V: it does not reach vdd = {vdd:.6g} V within 1 %")
    for where, k in (("starts", 0), ("ends", -1)):
        if abs(vin[k]) > tol:
            raise FigureError(f"the input {where} at {vin[k]:.6g} V, not at 0 within 1 % of vdd "
                              f"(the ramp {'does not return to 0' if k else 'does not start from 0'})")
    hi = np.flatnonzero(vin >= vdd - tol)
    k0, k1 = int(hi[0]), int(hi[-1])
    if hi.size != k1 - k0 + 1:
        gap = k0 + int(np.flatnonzero(np.diff(hi) > 1)[0]) + 1
        raise FigureError(f"the input leaves vdd within 1 % at {t[gap]:.6g} s and comes back: "
                          f"not one ramp up, one hold and one ramp down")
    low = vin <= tol
    before = np.flatnonzero(low[:k0])
    after = k1 + 1 + np.flatnonzero(low[k1 + 1:])
    if after.size == 0 or before.size == 0:      # unreachable after the ends' checks; kept as a guard
        raise FigureError("the input does not ramp from 0 and back to 0")
    for name, n in (("rising", k0 - int(before[-1])), ("falling", int(after[0]) - k1)):
        if n < EN_RAMP_MIN_POINTS:
            raise FigureError(f"the {name} ramp holds {n} time points, at least {EN_RAMP_MIN_POINTS} needed "
                              f"(set a smaller maximum time step)")
    t_mid = 0.5 * (t[k0] + t[k1])
    _, up = window(t, vout, float(t[0]), t_mid, label="the run to the hold's middle")
    _, down = window(t, vout, t_mid, float(t[-1]), label="the run from the hold's middle")
    peak_up, peak_down = float(np.max(up)), float(np.max(down))
    return {"peak_v": max(peak_up, peak_down), "peak_up_v": peak_up, "peak_down_v": peak_down}


def level_crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, int]]:
    """Every crossing of v through level: (time, +1 upward or -1 downward), in order.

    A sample at or above level counts as above. There is no hysteresis band:
    a chatter of 1 mV across the level is a chatter, and each pass counts.
    The time of a crossing is interpolated linearly between the samples on
    either side of it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    out = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        dv = v[k] - v[k - 1]
        frac = (level - v[k - 1]) / dv if dv != 0 else 1.0
        out.append((float(t[k - 1] + frac * (t[k] - t[k - 1])), 1 if above[k] else -1))
    return out


def en_sweep_figures(t: np.ndarray, vout: np.ndarray, en: np.ndarray, t_sweep: float, sweep: float,
                     en_high: float = 1.2) -> dict[str, float]:
    """on_v, off_v and crossings of a sweep of en, 0 -> en_high over sweep from t_sweep, then back.

    en must be at 0 (within 1 % of en_high) at t_sweep and at t_back =
    t_sweep + 2 sweep, at en_high within 1 % at t_top = t_sweep + sweep, and
    the run must reach t_back. vout must be below 0.1 V at every sample of
    the 10 us before t_sweep (the regulator off as the sweep starts; earlier the
    rail may still be discharging from an operating point that ngspice had to
    take from a transient, as at ss_cold with 2.0 V). Crossings of 0.6 V are those of
    `level_crossings` over the whole run. on_v: en at the first upward
    crossing in [t_sweep, t_top]; off_v: en at the first downward crossing
    after t_top and after the on crossing, both interpolated at the
    crossing's time, in V; crossings: their number over the whole run (2 for
    one turn-on and one turn-off); peak_v: the highest vout over the whole run
    (the slow start's peak), V. No figure if vout does not cross upward
    while en rises (never turns on) or downward after the top (never turns
    off), if it is not regulating (1.164 to 1.236 V) and quiet within 2 mV over
    the 10 us before en's top (a partial start), or if it is not below 0.1 V
    over the run's last 10 us (off again).
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    en = np.asarray(en, dtype=float)
    if not sweep > 0:
        raise FigureError(f"--sweep {sweep:.6g} s is not a positive duration")
    t_top, t_back = t_sweep + sweep, t_sweep + 2 * sweep
    if not t[0] < t_sweep:
        raise FigureError(f"--t-sweep {t_sweep:.6g} s leaves no time before the sweep in the run")
    if t_back > t[-1]:
        raise FigureError(f"the run ends at {t[-1]:.6g} s, before the sweep's end at {t_back:.6g} s")
    tol = EN_SWEEP_EN_TOL * en_high
    for name, when, want in (("start", t_sweep, 0.0), ("top", t_top, en_high), ("end", t_back, 0.0)):
        got = float(np.interp(when, t, en))
        if abs(got - want) > tol:
            raise FigureError(f"en = {got:.6g} V at the sweep's {name} ({when:.6g} s), not {want:.6g} V "
                              f"within 1 % of {en_high:g} V")
    if not t[0] <= t_sweep - EN_SWEEP_PRE_S:
        raise FigureError(f"--t-sweep {t_sweep:.6g} s leaves less than {EN_SWEEP_PRE_S * 1e6:g} us "
                          f"before the sweep in the run")
    pre = vout[(t >= t_sweep - EN_SWEEP_PRE_S) & (t < t_sweep)]
    if pre.size < MIN_WINDOW_POINTS:
        raise FigureError(f"{pre.size} time points in the {EN_SWEEP_PRE_S * 1e6:g} us before the sweep, "
                          f"at least {MIN_WINDOW_POINTS} needed")
    if not float(np.max(pre)) < OFF_VOUT_MAX:
        raise FigureError(f"vout reaches {float(np.max(pre)):.6g} V in the {EN_SWEEP_PRE_S * 1e6:g} us "
                          f"before the sweep, not below {OFF_VOUT_MAX:g} V: the regulator was not off")
    crossings = level_crossings(t, vout, EN_SWEEP_LEVEL_V)
    ups = [tc for tc, d in crossings if d > 0 and t_sweep <= tc <= t_top]
    if not ups:
        raise FigureError(f"vout never crosses {EN_SWEEP_LEVEL_V:g} V upward while en rises: "
                          f"the regulator did not turn on")
    t_on = ups[0]
    downs = [tc for tc, d in crossings if d < 0 and tc > t_top and tc > t_on]
    if not downs:
        raise FigureError(f"vout never crosses {EN_SWEEP_LEVEL_V:g} V downward after en's top: "
                          f"the regulator did not turn off")
    t_off = downs[0]
    # A turn-on that only reaches part of the output is not a start: the output must be
    # regulating and quiet over the 10 us before en's top, and off again at the run's end.
    quiet_check(t, vout, t_top - EN_SWEEP_PRE_S, t_top, QUIET_DC_V, "vout before en's top")
    regulated_check(time_mean(t, vout, t_top - EN_SWEEP_PRE_S, t_top), "vout's mean before en's top")
    _, tail = window(t, vout, float(t[-1]) - EN_SWEEP_PRE_S, float(t[-1]), label="the run's last 10 us")
    if not float(np.max(tail)) < OFF_VOUT_MAX:
        raise FigureError(f"vout reaches {float(np.max(tail)):.6g} V in the run's last "
                          f"{EN_SWEEP_PRE_S * 1e6:g} us, not below {OFF_VOUT_MAX:g} V: the regulator "
                          f"did not stay off")
    return {"on_v": float(np.interp(t_on, t, en)), "off_v": float(np.interp(t_off, t, en)),
            "crossings": float(len(crossings)), "peak_v": float(np.max(vout))}


# --------------------------------------------------------------------------
# Command


class _ArgumentError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise _ArgumentError(message)


def _resolve(name: str) -> Path:
    path = Path(name)
    if path.is_absolute():
        return path
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) if base else Path.cwd()) / path


def _fail(path, what: str) -> int:
    print(f"error: {path}: {what}", file=sys.stderr)
    return 1


def _parser() -> _Parser:
    parser = _Parser(prog="python -m sescap.measure",
                     description="Print the figures of one Sescap bench from its raw files.")
    sub = parser.add_subparsers(dest="bench", metavar="BENCH", parser_class=_Parser)
    sub.required = True

    p = sub.add_parser("dc", help="vout: mean of the output over the last window")
    p.add_argument("--window", type=float, default=5e-6, help="window at the end of the run, s (5e-6)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, vin")

    p = sub.add_parser("iq", help="iq_ua, idec_na, ien_na: mean input current, the decoder's and the enable's, over the last window")
    p.add_argument("--window", type=float, default=5e-6, help="window at the end of the run, s (5e-6)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, iin")

    p = sub.add_parser("loop", help="pm_deg, fc_hz, gm_db, dc_gain_db by Tian's method")
    p.add_argument("--ib-design", type=float, required=True, help="design bias branch current, A")
    p.add_argument("--op", action="append", default=None,
                   help="raw file: vout, ib; repeat for each run's operating point (op.raw)")
    p.add_argument("--tian-v", default="tian_v.raw", help="raw file of the voltage run: frequency, vx, vy, ix")
    p.add_argument("--tian-i", default="tian_i.raw", help="raw file of the current run: frequency, vx, vy, ix")
    p.add_argument("--trim-code", type=float, default=0.0,
                   help="the run's trim code, -32 to +31: the operating-point check is centred on its "
                        "nominal output (0)")
    p.add_argument("--fb", default=None,
                   help="raw file of the output-driven run: frequency, vfb, vo; adds fb_pole_hz, fb_pole_ratio")

    p = sub.add_parser("psr", help="psr_db: -20 log |vout/vin| at --freq; psr_min_db, psr_min_hz over the sweep")
    p.add_argument("--ib-design", type=float, required=True, help="design bias branch current, A")
    p.add_argument("--freq", type=float, default=10e3, help="frequency, Hz (10e3)")
    p.add_argument("--op", default="op.raw", help="raw file: vout, ib")
    p.add_argument("--ac", default="ac.raw", help="raw file: frequency, vout, vin")

    p = sub.add_parser("zout", help="zout_peak_ohm, zout_peak_hz, zout_dc_ohm: output impedance")
    p.add_argument("--ib-design", type=float, required=True, help="design bias branch current, A")
    p.add_argument("--op", default="op.raw", help="raw file: vout, ib")
    p.add_argument("--ac", default="ac.raw", help="raw file: frequency, vout, iz")

    p = sub.add_parser("load_step", help="undershoot_mv, overshoot_mv and ringing of a load step")
    p.add_argument("--t-up", type=float, required=True, help="start of the 50 uA to 5 mA edge, s")
    p.add_argument("--t-down", type=float, required=True, help="start of the 5 mA to 50 uA edge, s")
    p.add_argument("--edge", type=float, default=500e-9, help="edge duration, s (500e-9)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout")

    p = sub.add_parser("release_edges", help="peak_v, rise_mv, ring_mv, final_v: one release from 5 mA at a trim code")
    p.add_argument("--t-release", type=float, required=True, help="start of the release, s")
    p.add_argument("--edge", type=float, required=True, help="the release's duration, s")
    p.add_argument("--code", type=float, default=0.0, help="the trim code, -32 to +31 (0)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout")

    p = sub.add_parser("rel_trip", help="trip_fb_mv, trip_mv, drive_ua, sink_rest_na, rest_ua: the level term alone")
    p.add_argument("--dc", default="dc.raw", help="raw file: v(fb)-sweep, vfb, isink, irel")

    p = sub.add_parser("line", help="drop_mv: largest output change as the input falls")
    p.add_argument("--t-ramp-start", type=float, required=True, help="start of the input ramp, s")
    p.add_argument("--t-ramp-end", type=float, required=True, help="end of the input ramp, s")
    p.add_argument("--vin-high", type=float, default=2.0, help="input before the ramp, V (2.0)")
    p.add_argument("--vin-low", type=float, default=1.5, help="input after the ramp, V (1.5)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vin, vout")

    p = sub.add_parser("startup", help="settle_us: settling within 2%% of final from the input ramp")
    p.add_argument("--t-ramp-start", type=float, required=True, help="start of the input ramp, s")
    p.add_argument("--ramp", type=float, default=10e-6, help="ramp duration, s (10e-6)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout")

    p = sub.add_parser("iq_off", help="iq_off_na, vout_off_mv: mean input current and output with en low over the last window")
    p.add_argument("--window", type=float, default=OFF_WINDOW, help="window at the end of the run, s (20e-6)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, iin")

    p = sub.add_parser("enable", help="settle_us, peak_v: a start from en's rising edge")
    p.add_argument("--t-en", type=float, required=True, help="en's rising edge, s")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, vin")
    p = sub.add_parser("ilim_onset", help="ilim_onset_ma: the load at which vout falls 2%% below its 0 mA level")
    p.add_argument("--t-ramp", type=float, required=True, help="start of the load ramp, s")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, iload")

    p = sub.add_parser("ilim_short", help="ilim_short_ma, ilim_recover_us, ilim_recover_peak_v of a short on vout")
    p.add_argument("--t-short", type=float, required=True, help="the short's start, s")
    p.add_argument("--t-release", type=float, required=True, help="the short's removal, s")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, iin")

    p = sub.add_parser("en_ramp", help="peak_v, peak_up_v, peak_down_v: the rail with en low as the input ramps up and down")
    p.add_argument("--vdd", type=float, required=True, help="the input's high level, V (the corner's vdd)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, vin")

    p = sub.add_parser("en_sweep", help="on_v, off_v, crossings, peak_v: en's levels at the output's turn-on and turn-off, the start's peak")
    p.add_argument("--t-sweep", type=float, required=True, help="start of en's rising sweep, s")
    p.add_argument("--sweep", type=float, required=True, help="duration of each way of the sweep, s")
    p.add_argument("--en-high", type=float, default=1.2, help="en's level at the sweep's top, V (1.2)")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, en")

    p = sub.add_parser("trim_scan", help="range, steps, monotonicity, tap switch drive and leakage over every trim code")
    p.add_argument("--t0", type=float, required=True, help="start of the first code's hold (code -32), s")
    p.add_argument("--thold", type=float, required=True, help="each code's hold, s")
    p.add_argument("--tran", default="tran.raw", help="raw file: time, vout, vin")
    p.add_argument("--sel", default="sel.raw",
                   help="raw file on a uniform grid: time, vout, fb, istr, ron_probe, xdut.sel_n0..63, "
                        "xdut.xcore.xpass.t[0..63]")
    return parser


def _tran(path: Path, vectors):
    raw = read_raw(path, vectors, scale="time", min_points=MIN_TRAN_POINTS)
    if raw.is_complex:
        raise RawFileError(path, "complex data in a transient file")
    return raw["time"], [raw[v] for v in vectors]


def _dc(path: Path, vectors):
    """A DC sweep's raw file: real data, at least MIN_TRAN_POINTS points (the scale is not named)."""
    raw = read_raw(path, vectors, min_points=MIN_TRAN_POINTS)
    if raw.is_complex:
        raise RawFileError(path, "complex data in a DC sweep's file")
    return raw


def _ac(path: Path, vectors):
    raw = read_raw(path, vectors, scale="frequency", min_points=MIN_AC_POINTS)
    if not raw.is_complex:
        raise RawFileError(path, "real data in an AC file: complex values expected")
    return raw


def _op(path: Path, ib_design: float, vout_nominal: float = VOUT_NOMINAL) -> None:
    raw = read_raw(path, ["vout", "ib"], exact_points=1, min_points=1)
    try:
        operating_point_check(float(np.real(raw["vout"][0])), float(np.real(raw["ib"][0])), ib_design,
                              vout_nominal=vout_nominal)
    except FigureError as exc:
        raise RawFileError(path, str(exc)) from None


def _figures(args) -> dict[str, float]:
    bench = args.bench
    if bench == "rel_trip":
        path = _resolve(args.dc)
        raw = _dc(path, ["vfb", "isink", "irel"])
        try:
            return rel_trip_figures(raw["vfb"], raw["isink"], raw["irel"])
        except FigureError as exc:
            raise RawFileError(path, str(exc)) from None

    if bench == "release_edges":
        path = _resolve(args.tran)
        t, vecs = _tran(path, ["vout"])
        try:
            return release_figures(t, vecs[0], args.t_release, args.edge, args.code)
        except FigureError as exc:
            raise RawFileError(path, str(exc)) from None

    if bench in ("dc", "iq", "load_step", "line", "startup", "iq_off", "enable", "ilim_onset", "ilim_short"):
        path = _resolve(args.tran)
        names = {"dc": ["vout", "vin"], "iq": ["vout", "iin", "idec", "ien"], "load_step": ["vout"],
                 "line": ["vin", "vout"], "startup": ["vout"], "iq_off": ["vout", "iin"],
                 "enable": ["vout", "vin"], "ilim_onset": ["vout", "iload"],
                 "ilim_short": ["vout", "iin"]}[bench]
        t, vecs = _tran(path, names)
        try:
            if bench == "dc":
                return dc_figures(t, vecs[0], vecs[1], args.window)
            if bench == "iq":
                return iq_figures(t, vecs[0], vecs[1], args.window, idec=vecs[2], ien=vecs[3])
            if bench == "load_step":
                return load_step_figures(t, vecs[0], args.t_up, args.t_down, args.edge)
            if bench == "line":
                return line_drop(t, vecs[0], vecs[1], args.t_ramp_start, args.t_ramp_end,
                                 args.vin_high, args.vin_low)
            if bench == "iq_off":
                return iq_off_figures(t, vecs[0], vecs[1], args.window)
            if bench == "enable":
                return enable_figures(t, vecs[0], vecs[1], args.t_en)
            if bench == "ilim_onset":
                return ilim_onset(t, vecs[0], vecs[1], args.t_ramp)
            if bench == "ilim_short":
                return ilim_short(t, vecs[0], vecs[1], args.t_short, args.t_release)
            return startup_settle(t, vecs[0], args.t_ramp_start, args.ramp)
        except FigureError as exc:
            raise RawFileError(path, str(exc)) from None

    if bench in ("en_ramp", "en_sweep"):
        path = _resolve(args.tran)
        t, vecs = _tran(path, ["vout", "vin"] if bench == "en_ramp" else ["vout", "en"])
        try:
            if bench == "en_ramp":
                return en_ramp_figures(t, vecs[0], vecs[1], args.vdd)
            return en_sweep_figures(t, vecs[0], vecs[1], args.t_sweep, args.sweep, args.en_high)
        except FigureError as exc:
            raise RawFileError(path, str(exc)) from None

    if bench == "loop":
        ops = [_resolve(o) for o in (args.op or ["op.raw"])]
        pv, pi = _resolve(args.tian_v), _resolve(args.tian_i)
        try:
            vout_nominal = trim_code_vout(args.trim_code)
        except FigureError as exc:
            raise _ArgumentError(str(exc)) from None
        rv = _ac(pv, ["vx", "vy", "ix"])
        ri = _ac(pi, ["vx", "vy", "ix"])
        rf = _ac(_resolve(args.fb), ["vfb", "vo"]) if args.fb is not None else None
        for op in ops:
            _op(op, args.ib_design, vout_nominal)
        f = rv["frequency"]
        both = f"{pv}, {pi}"
        if ri.npoints != rv.npoints or not np.allclose(ri["frequency"], f, rtol=1e-9, atol=0):
            raise RawFileError(both, "the two runs are not on the same frequencies")
        try:
            tian_runs_check(rv["vx"], rv["vy"], ri["vx"], ri["vy"])
            t = tian_loop_gain(rv["vy"], rv["ix"], ri["vy"], ri["ix"])
            figures = loop_figures(f, t)
        except FigureError as exc:
            raise RawFileError(both, str(exc)) from None
        if rf is not None:
            try:
                pole, found = fb_pole_hz(rf["frequency"], rf["vfb"], rf["vo"])
            except FigureError as exc:
                raise RawFileError(rf.path, str(exc)) from None
            if not found:
                print(f"note: {rf.path}: |v(fb)/v(vout)| stays within 3 dB to the sweep's end, "
                      f"{pole:.6g} Hz: fb_pole_ratio is a lower bound", file=sys.stderr)
            figures["fb_pole_hz"] = pole
            figures["fb_pole_ratio"] = pole / figures["fc_hz"]
        return figures

    if bench == "trim_scan":
        tran, selp = _resolve(args.tran), _resolve(args.sel)
        t, (vout, vin) = _tran(tran, ["vout", "vin"])
        names = (["vout", "fb", "istr", "ron_probe"] + [f"xdut.sel_n{j}" for j in range(TRIM_CODES)]
                 + [f"xdut.xcore.xpass.t[{j}]" for j in range(TRIM_CODES)])
        ts, vecs = _tran(selp, names)
        sel = np.array(vecs[4:4 + TRIM_CODES])
        taps = np.array(vecs[4 + TRIM_CODES:])
        try:
            levels, drift = trim_scan_levels(t, vout, vin, args.t0, args.thold)
        except FigureError as exc:
            raise RawFileError(tran, str(exc)) from None
        figures = trim_step_figures(levels)
        figures["scan_drift_max_uv"] = drift * 1e6
        try:
            figures.update(trim_switch_figures(ts, vecs[1], vecs[0], sel, taps, vecs[2], vecs[3],
                                               args.t0, args.thold))
        except FigureError as exc:
            raise RawFileError(selp, str(exc)) from None
        frac = trim_leak_frac(figures["leak_shift_max_uv"], figures["step_min_mv"])
        if frac is not None:
            figures["leak_shift_frac"] = frac
        else:
            print(f"note: {tran}: leak_shift_frac left out, the least step is not positive "
                  f"({figures['step_min_mv']:.4g} mV)", file=sys.stderr)
        return figures

    if bench == "psr":
        op, ac = _resolve(args.op), _resolve(args.ac)
        raw = _ac(ac, ["vout", "vin"])
        _op(op, args.ib_design)
        try:
            figures = {"psr_db": psr_db(raw["frequency"], raw["vout"], raw["vin"], args.freq)}
            figures.update(psr_floor(raw["frequency"], raw["vout"], raw["vin"]))
            return figures
        except FigureError as exc:
            raise RawFileError(ac, str(exc)) from None

    if bench == "zout":
        op, ac = _resolve(args.op), _resolve(args.ac)
        raw = _ac(ac, ["vout", "iz"])
        _op(op, args.ib_design)
        try:
            return zout_figures(raw["frequency"], raw["vout"], raw["iz"])
        except FigureError as exc:
            raise RawFileError(ac, str(exc)) from None
    raise _ArgumentError(f"unknown bench {bench}")


def main(argv: list[str] | None = None) -> int:
    """Run one bench's post step; returns the exit code (0, or 1 on any failure)."""
    try:
        args = _parser().parse_args(argv)
        figures = _figures(args)
    except _ArgumentError as exc:
        print(f"error: options: {exc}", file=sys.stderr)
        return 1
    except RawFileError as exc:
        return _fail(exc.path, exc.what)
    for name, value in figures.items():
        if not math.isfinite(value):
            return _fail("figures", f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
