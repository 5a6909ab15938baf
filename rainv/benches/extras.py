"""The benches beside the current-mode Gm bench: THD into a resistive load, input-referred noise,
PSRR with a capacitive load, output swing and GMD across the VDD sweep.

They run in the corner's deck (rainv/benches/templates/gm.cir.j2, macro `extras`) at every binding
point, right after that point's Gm bench and on the same solved common-mode point; this module
holds the deck's timing arithmetic and turns its plots into figures. Conditions come from the
spec's [benches] table. Figures (keys):

  thd_pct         THD of Vout+ - Vout-, harmonics 2..thd_harmonics, numpy FFT without window over
                  an integer number of periods on a uniform grid, fundamental at thd_vpp
  thd_fund_vpp    the differential fundamental the transient reached (peak to peak)
  thd_in_vpp      the differential input amplitude that gave it (peak to peak)
  thd_fourier_pct THD of the same waveform by ngspice's own `fourier` (a check, not a row)
  noise_nV        input-referred noise density at noise_freq_Hz: the outp hold current's noise
                  over |GMD| at that frequency (nV/rtHz)
  noise_int_uV    the input-referred noise integrated over noise_band_Hz (uV rms)
  psrr_dB         |differential gain| over |gain from VDD to Vout+|, outputs open but for
                  psrr_load_F to ground each, at psrr_freq_Hz
  swing_lo_V, swing_hi_V, swing_Vpp
                  the outp hold voltages between which GMD stays within swing_gmd_drop_pct of its
                  value at vcm (DC sweeps of the hold at Vin+ - Vin- = +-swing_dvin_V)
  iout_lo_uA, iout_hi_uA
                  the outp current out of the cell at those ends (inputs at vcm)
  gmd_tune_ratio  GMD at the top of tune_sweep_V over GMD at its bottom (nominal point only)
  thd_in_pct      THD at the filter's input: the outputs held (current mode), a differential
                  input sine of thd_input_vpp about the level, THD of the differential hold
                  current i+ - i- (the THD bench's timing and FFT)
  thd_in_iout_uApp its fundamental, peak to peak (2 GMD thd_input_vpp while the cell is linear)
  thd_in_fourier_pct the same THD by ngspice's own `fourier` (a check, not a row)
"""
from __future__ import annotations

import math

import numpy as np

from ..errors import RainvError

FIGURES = ("thd_pct", "thd_fund_vpp", "thd_in_vpp", "thd_fourier_pct", "noise_nV",
           "noise_int_uV", "psrr_dB", "swing_lo_V", "swing_hi_V", "swing_Vpp", "iout_lo_uA",
           "iout_hi_uA", "gmd_tune_ratio", "thd_in_pct", "thd_in_iout_uApp", "thd_in_fourier_pct")
# The extra plots of a point, in the order the deck writes them after the Gm bench's six. PSRR's
# first three are left out where the Gm bench's own sweeps hold them (see psrr_shared).
PLOTS = ("pdiff", "pyp", "pym", "pvdd", "noise", "thd", "swp", "swm", "thdin")
# The hold resistance in current mode (the THD load replaces it while THD runs).
R_HOLD = 1e-3


def thd_timing(b: dict) -> dict:
    """Transient step, start and stop: settle periods discarded, then exactly thd_periods periods
    of thd_points_per_period points each (the last point one step short of the next period)."""
    period = 1.0 / b["thd_freq_Hz"]
    step = period / b["thd_points_per_period"]
    start = b["thd_settle_periods"] * period
    count = b["thd_periods"] * b["thd_points_per_period"]
    return {"peak": b["thd_vpp"] / 2, "step": repr(step), "start": repr(start),
            "stop": repr(start + (count - 1) * step)}


def psrr_shared(b: dict, dc_freq: float) -> bool:
    """Whether PSRR takes its transconductances and output admittance from the first points of
    the Gm bench's diff, yp and ym sweeps (at dc_freq_Hz, the same drives) instead of runs of its
    own: so when psrr_freq_Hz is dc_freq_Hz."""
    return b["psrr_freq_Hz"] == dc_freq


def plots_of(b: dict, dc_freq: float, thd_only: bool = False) -> tuple[str, ...]:
    """The extra plots the deck writes for a point (PLOTS, less PSRR's own runs when shared; the
    THD plot alone at a point that runs the THD bench alone)."""
    if thd_only:
        return ("thd",)
    return PLOTS[3:] if psrr_shared(b, dc_freq) else PLOTS


def noise_span(b: dict) -> tuple[float, float]:
    """Start and stop of the noise analysis: the band, widened to take in noise_freq_Hz."""
    lo, hi = b["noise_band_Hz"]
    return min(lo, b["noise_freq_Hz"]), max(hi, b["noise_freq_Hz"])


def sweep_values(sweep: list[float]) -> list[float]:
    """The values of a [start, stop, step] sweep of the spec."""
    from ..spec import sweep_of

    return sweep_of(sweep)


def thd_from_waveform(time: np.ndarray, v: np.ndarray, freq: float, periods: int,
                      harmonics: int) -> tuple[float, float, np.ndarray]:
    """(THD in %, fundamental amplitude, amplitudes of harmonics 1..harmonics) of a waveform
    sampled uniformly over exactly `periods` periods of `freq`: harmonic k sits in FFT bin
    k x periods; no window."""
    n = len(v)
    if n < 2 * periods * (harmonics + 1):
        raise RainvError(f"THD: {n} samples are too few for {harmonics} harmonics")
    dt = np.diff(time)
    if not np.allclose(dt, dt[0], rtol=1e-6, atol=0):
        raise RainvError("THD: the waveform is not on a uniform time grid")
    span = dt[0] * n
    if not math.isclose(span * freq, periods, rel_tol=1e-6):
        raise RainvError(f"THD: the waveform spans {span * freq:.6g} periods, not {periods}")
    spectrum = np.abs(np.fft.rfft(v)) * 2 / n
    amps = np.array([spectrum[k * periods] for k in range(1, harmonics + 1)])
    return float(np.sqrt(np.sum(amps[1:] ** 2)) / amps[0] * 100), float(amps[0]), amps


def _loglog(x: np.ndarray, y: np.ndarray, at) -> np.ndarray:
    return np.exp(np.interp(np.log(at), np.log(x), np.log(np.abs(y))))


def input_noise(freq: np.ndarray, s_out: np.ndarray, ac_freq: np.ndarray, gmd: np.ndarray,
                f0: float, band: list[float]) -> tuple[float, float, np.ndarray]:
    """(density at f0 in V/rtHz, rms over the band in V, the density at each of `freq`) of the
    input-referred noise: the output current noise density s_out (A/rtHz) over |GMD| (A/V) at
    each frequency."""
    s_in = s_out / _loglog(ac_freq, gmd, freq)
    density = float(_loglog(freq, s_in, f0))
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    f, s = freq[inside], s_in[inside]
    if len(f) < 2:
        raise RainvError("noise: fewer than two points inside the band")
    total = float(np.sqrt(np.sum((s[1:] ** 2 + s[:-1] ** 2) / 2 * np.diff(f))))
    return density, total, s_in


def open_outputs(g: np.ndarray, y: np.ndarray, load: complex = 0) -> np.ndarray:
    """Output voltages with both outputs open but for `load` (an admittance) each: i = g + Y v
    with i = -load v, so v = -(Y + load I)^-1 g."""
    return -np.linalg.solve(y + load * np.eye(2), g)


def psrr_db(g_diff: np.ndarray, g_vdd: np.ndarray, y: np.ndarray, freq: float, c_load: float) -> float:
    """20 log10 of |differential gain| over |gain from VDD to Vout+|, c_load on each output."""
    load = 2j * math.pi * freq * c_load
    vd = open_outputs(g_diff, y, load)
    vs = open_outputs(g_vdd, y, load)
    return 20 * math.log10(abs(vd[0] - vd[1]) / abs(vs[0]))


def swing(vout: np.ndarray, i_plus: np.ndarray, i_minus: np.ndarray, dvin: float, vcm: float,
          drop_pct: float) -> tuple[dict, np.ndarray, np.ndarray]:
    """The hold-voltage range around vcm where GMD = |i+ - i-| / (2 dvin) stays within drop_pct
    of its value at vcm, and the output current (the mean of the two) at its ends; with the
    curve it was read from (hold voltages in ascending order, GMD at each)."""
    order = np.argsort(vout)
    x, ip, im = vout[order], i_plus[order], i_minus[order]
    gmd = np.abs(ip - im) / (2 * dvin)
    g0 = float(np.interp(vcm, x, gmd))
    if not g0 > 0:
        raise RainvError("swing: GMD is zero at vcm")
    floor = g0 * (1 - drop_pct / 100)

    def end(direction: int) -> float:
        """Walk from vcm until GMD falls below the floor; the crossing, interpolated."""
        px, pg = vcm, g0
        ks = np.nonzero(x > vcm)[0] if direction > 0 else np.nonzero(x < vcm)[0][::-1]
        for k in ks:
            if gmd[k] < floor:
                return float(px + (floor - pg) * (x[k] - px) / (gmd[k] - pg))
            px, pg = x[k], gmd[k]
        return float(px)

    lo, hi = end(-1), end(+1)
    iout = (ip + im) / 2
    return {"swing_lo_V": lo, "swing_hi_V": hi, "swing_Vpp": hi - lo,
            "iout_lo_uA": float(np.interp(lo, x, iout)) * 1e6,
            "iout_hi_uA": float(np.interp(hi, x, iout)) * 1e6}, x, gmd


def thd_figures(plot: dict, spec_b: dict) -> tuple[dict, np.ndarray]:
    """THD and the differential fundamental (peak to peak) of the THD bench's transient, with the
    amplitudes of harmonics 1..thd_harmonics."""
    vd = np.real(plot["v(outp)"] - plot["v(outm)"])
    thd, fund, amps = thd_from_waveform(np.real(plot["time"]), vd, spec_b["thd_freq_Hz"],
                                        spec_b["thd_periods"], spec_b["thd_harmonics"])
    return {"thd_pct": thd, "thd_fund_vpp": 2 * fund}, amps


def thd_in_figures(plot: dict, spec_b: dict) -> tuple[dict, np.ndarray]:
    """THD of the differential hold current for the input sine of thd_input_vpp, and its
    fundamental peak to peak (uA), with the amplitudes of harmonics 1..thd_harmonics."""
    idiff = np.real(plot["i(vhp)"] - plot["i(vhm)"])
    thd, fund, amps = thd_from_waveform(np.real(plot["time"]), idiff, spec_b["thd_freq_Hz"],
                                        spec_b["thd_periods"], spec_b["thd_harmonics"])
    return {"thd_in_pct": thd, "thd_in_iout_uApp": 2 * fund * 1e6}, amps


def figures(plots: dict, spec_b: dict, vcm: float) -> tuple[dict, dict]:
    """The extra figures of one point from its extra plots (see plots_of) and the Gm bench's
    (its sweep for GMD across frequency; its diff, yp and ym where PSRR shares them); with the
    curves behind them, for its plot and CSV."""
    def first(drive: str, name: str) -> complex:
        """The first point of PSRR's plot of this drive: its own run, else the Gm bench's."""
        plot = plots["p" + drive] if "p" + drive in plots else plots[drive]
        return complex(plot[name][0])

    g_diff = np.array([first("diff", "i(vhp)"), first("diff", "i(vhm)")])
    g_vdd = np.array([first("vdd", "i(vhp)"), first("vdd", "i(vhm)")])
    y = np.array([[first("yp", "i(vhp)"), first("ym", "i(vhp)")],
                  [first("yp", "i(vhm)"), first("ym", "i(vhm)")]])
    psrr = psrr_db(g_diff, g_vdd, y, spec_b["psrr_freq_Hz"], spec_b["psrr_load_F"])

    noise, sweep = plots["noise"], plots["sweep"]
    noise_f = np.real(noise["frequency"])
    density, total, noise_in = input_noise(noise_f, np.real(noise["onoise_spectrum"]),
                                           np.real(sweep["frequency"]), sweep["i(vhp)"],
                                           spec_b["noise_freq_Hz"], spec_b["noise_band_Hz"])

    thd_fig, amps = thd_figures(plots["thd"], spec_b)

    swp, swm = plots["swp"], plots["swm"]
    sw, swing_v, swing_gmd = swing(np.real(swp["v(outp)"]), np.real(swp["i(vhp)"]),
                                   np.real(swm["i(vhp)"]), spec_b["swing_dvin_V"], vcm,
                                   spec_b["swing_gmd_drop_pct"])
    thd_in, amps_in = thd_in_figures(plots["thdin"], spec_b)
    fig = {**thd_fig, "psrr_dB": psrr,
           "noise_nV": density * 1e9, "noise_int_uV": total * 1e6, **sw, **thd_in}
    curves = {"noise_f": noise_f, "noise_in": noise_in,
              "harmonics": np.arange(1, spec_b["thd_harmonics"] + 1), "harmonic_amp": amps,
              "swing_v": swing_v, "swing_gmd": swing_gmd, "harmonic_amp_in": amps_in}
    return fig, curves


def sanity(fig: dict, thd_only: bool = False) -> str:
    """Why a point's extra figures (its THD alone, thd_only) make no physical sense ('' when
    they do)."""
    keys = ("thd_pct", "thd_fund_vpp") + (() if thd_only else
                                          ("noise_nV", "noise_int_uV", "psrr_dB", "swing_Vpp",
                                           "thd_in_pct", "thd_in_iout_uApp"))
    bad = [k for k in keys if fig.get(k) is None or not math.isfinite(fig[k])]
    if bad:
        return f"no finite value for {', '.join(bad)}"
    if thd_only:
        return ""
    if not fig["noise_nV"] > 0 or not fig["swing_Vpp"] > 0:
        return "zero noise or zero swing"
    return ""


def off_condition(fig: dict, spec_b: dict) -> list[str]:
    """Figures not read at the spec's condition: THD when the fundamental still misses thd_vpp
    after the one correction (the cell compresses before it reaches the amplitude). The row then
    fails: it is not met at its condition, whatever THD the smaller swing gave."""
    miss = abs(fig["thd_fund_vpp"] / spec_b["thd_vpp"] - 1) * 100
    return ["thd_pct"] if miss > spec_b["thd_amp_tol_pct"] else []

