"""PNG plots and CSV curves of a bench run, written beside its JSON and Markdown results.

`files()` returns {suffix: bytes}; the caller publishes them atomically with the results, so a
failed run leaves the last good plots as they were.
"""
from __future__ import annotations

import io

import numpy as np


def png_bytes(fig, dpi: int = 110) -> bytes:
    """A matplotlib figure as PNG bytes (written atomically by the caller)."""
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=dpi)
    return buf.getvalue()


# Margins of the bench's figures (fractions of the figure), set once instead of fitted to the
# text at each figure (tight_layout draws the figure once more to measure it, some 40 % of the
# time a plot takes): a figure of one panel, and a row of three (the third with a twin axis on
# its right).
ONE_PANEL = {"left": 0.15, "right": 0.96, "bottom": 0.15, "top": 0.88}
THREE_PANELS = {"left": 0.055, "right": 0.93, "bottom": 0.15, "top": 0.82, "wspace": 0.42}


def figure(ncols: int, figsize: tuple[float, float]):
    """A figure of `ncols` panels in a row, its margins set (ONE_PANEL, THREE_PANELS): a
    matplotlib Figure drawn by the Agg backend, outside pyplot (nothing to close)."""
    from matplotlib.figure import Figure

    fig = Figure(figsize=figsize)
    axes = fig.subplots(1, ncols)
    fig.subplots_adjust(**(ONE_PANEL if ncols == 1 else THREE_PANELS))
    return fig, axes


def _name(result: dict) -> str:
    return f"{result['corner']}_{result['temp_C']:g}C_{result['reading']}"


def curve_csv(curve: list[tuple[float, float]], knob: str = "vdd_V") -> bytes:
    lines = [f"{knob},gmd_uS"] + [f"{v:.6g},{g:.9g}" for v, g in curve]
    return ("\n".join(lines) + "\n").encode()


def filter_png(cell: str, view: str, result: dict, curves: dict) -> bytes:
    """The cell as it runs in a filter at one point: its open outputs' common mode off the level
    across the supply, the start-up's worst node deviation from the operating point, and the
    common-mode loop's gain and phase (where the cell has a loop)."""
    fig, axes = figure(3, (13, 3.6))
    ax = axes[0]
    vdd, level, vout = (np.array(c) for c in zip(*curves["open"]))
    ax.plot(vdd, (vout - level) * 1e3, "o-")
    ax.axhline(0, color="gray", lw=0.8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("open outputs' cm - level (mV)")
    ax.set_title(f"worst {result['cm_open_mV']:.3g} mV at {result['cm_open_at_V']:.2f} V")
    ax.grid(True, alpha=0.4)
    ax = axes[1]
    t, dev = curves["startup"]
    ax.semilogy(t, np.maximum(np.asarray(dev), 1e-6) * 1e3)
    ax.axvline(result["startup_us"], color="gray", ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("worst node off its op (mV)")
    ax.set_title(f"start-up {result['startup_us']:.3g} us at {result['vdd_V']:.3f} V")
    ax.grid(True, which="both", alpha=0.3)
    ax = axes[2]
    if curves.get("loop") is not None:
        f, loop = curves["loop"]
        loop = np.asarray(loop)
        ax.semilogx(f, 20 * np.log10(np.abs(loop)), label="|T| (dB)")
        ax.set_xlabel("f (Hz)")
        ax.set_ylabel("|T| (dB)")
        twin = ax.twinx()
        twin.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), color="tab:orange")
        twin.set_ylabel("phase of T (deg)")
        ax.set_title(f"cm loop: margin {result['cm_pm_deg']:.3g} deg"
                     if result.get("cm_pm_deg") is not None else "cm loop")
        ax.grid(True, which="both", alpha=0.3)
    else:
        ax.set_axis_off()
        ax.set_title("no common-mode loop")
    fig.suptitle(f"{cell} {view} in a filter: {result['corner']} {result['temp_C']:g} C "
                 f"{result['vdd_V']:.3f} V ({result['reading']})")
    return png_bytes(fig)


def files(cell: str, view: str, curve: list[tuple[float, float]],
          traces: list[tuple[dict, dict]], knob: str = "vdd_V") -> dict[str, bytes]:
    """The plots of a run: GMD across VDD (PNG and CSV) and, for every point with the extra
    benches, its input noise, THD harmonics and GMD across the output hold voltage (PNG), and the
    cell as it runs in a filter there (PNG)."""
    out: dict[str, bytes] = {}
    if curve:
        v, g = np.array(curve).T
        fig, ax = figure(1, (5, 3.5))
        ax.plot(v * (1e6 if knob == "ibias_A" else 1), g, "o-")
        ax.set_xlabel("reference current (uA)" if knob == "ibias_A" else "VDD (V)")
        ax.set_ylabel("GMD (uS)")
        ax.set_title(f"{cell} {view}: GMD across its knob, ratio {g[-1] / g[0]:.2f}")
        ax.grid(True, alpha=0.4)
        out["gmd_vs_knob.png"] = png_bytes(fig)
        out["gmd_vs_knob.csv"] = curve_csv(curve, knob)
    for result, tr in traces:
        fig, axes = figure(3, (13, 3.6))
        ax = axes[0]
        ax.loglog(tr["noise_f"], tr["noise_in"] * 1e9)
        ax.set_xlabel("f (Hz)")
        ax.set_ylabel("input noise (nV/rtHz)")
        ax.set_title(f"noise {result['noise_nV']:.1f} nV/rtHz at 1 MHz")
        ax.grid(True, which="both", alpha=0.3)
        ax = axes[1]
        amp = np.maximum(tr["harmonic_amp"], 1e-12)
        dbc = 20 * np.log10(amp[1:] / amp[0])
        ax.stem(tr["harmonics"][1:], dbc, bottom=min(-160.0, float(dbc.min()) - 10))
        ax.grid(True, alpha=0.4)
        ax.set_xlabel("harmonic")
        ax.set_ylabel("dBc")
        ax.set_title(f"THD {result['thd_pct']:.3g} % at {result['thd_fund_vpp']:.3g} Vpp")
        ax = axes[2]
        ax.plot(tr["swing_v"], tr["swing_gmd"] * 1e6)
        for key in ("swing_lo_V", "swing_hi_V"):
            ax.axvline(result[key], color="gray", ls="--")
        ax.set_xlabel("outp hold voltage (V)")
        ax.set_ylabel("GMD, DC (uS)")
        ax.set_title(f"swing {result['swing_Vpp']:.3g} Vpp")
        ax.grid(True, alpha=0.4)
        fig.suptitle(f"{cell} {view}: {result['corner']} {result['temp_C']:g} C "
                     f"{result['vdd_V']:.3f} V ({result['reading']})")
        out[f"{_name(result)}.png"] = png_bytes(fig)
        if tr.get("filter"):
            out[f"{_name(result)}.filter.png"] = filter_png(cell, view, result, tr["filter"])
    return out
