import os
import shlex

import numpy as np

import equations
import plot_response
import spectrum
import wakeup
import zero_input
from spectrum import MeasurementError

MARKERS = {"tt": ("o", "tab:blue"), "slow_cold": ("s", "tab:green"), "fast_hot": ("^", "tab:red")}
FIGURE = (6.4, 3.6)
DPI = 100
CORE_GDS = "build/gds/node_mid_core.gds"


class PlotError(Exception):
    pass


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _finish(figure, axes, out, legend=None):
    """Grid and ticks on every axis, a legend on the first where asked, and the file written."""
    for axis in axes:
        axis.grid(True, color="0.9")
        axis.tick_params(labelsize=8)
    if legend:
        axes[0].legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    _pyplot().close(figure)


def _style(corner):
    return MARKERS.get(corner, ("x", "0.3"))


def _plain_corners(values, bench, rows, order):
    """Corners where a row of the bench has a value from a run without mismatch."""
    names = [row.name for row in rows if row.bench == bench]
    return [corner for corner in order
            if any(where == corner for name in names for _, where in values.get(name, {}).get(corner, []))]


def _wave(run, bench, corner):
    return os.path.join(run, "spec", bench, corner, "wave.txt")


def _post_option(benches, bench, option):
    words = shlex.split(benches.get(bench, {}).get("post", ""))
    if option not in words or words.index(option) + 1 >= len(words):
        raise PlotError(f"the {bench} bench's post command has no {option}")
    return words[words.index(option) + 1]


# RESPONSE
def response(run, out, measured):
    """measured maps passband and stopband to the corners where their rows have values."""
    plt = _pyplot()
    coefficients = equations.coefficients()
    ideal_db = equations.response_db(0.0, coefficients)
    wide = np.linspace(0, 500e3, 1001)
    narrow = np.linspace(0, 55e3, 221)
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(FIGURE[0] * 1.5, FIGURE[1]), dpi=DPI)
    full.plot(wide / 1e3, [equations.response_db(f, coefficients) - ideal_db for f in wide], color="0.6", label="difference equations")
    zoom.plot(narrow / 1e3, [equations.response_db(f, coefficients) - ideal_db for f in narrow], color="0.6")
    runs = os.path.join(run, "spec", "{bench}", "{corner}", "wave.txt")
    labelled = set()
    for bench in ("passband", "stopband"):
        for corner in measured.get(bench, []):
            marker, colour = _style(corner)
            points = plot_response.measured(bench, corner, runs)
            frequency = [f / 1e3 for f, _ in points]
            gain = [g for _, g in points]
            full.plot(frequency, gain, marker, color=colour, markersize=4, label=None if corner in labelled else corner)
            labelled.add(corner)
            if bench == "passband":
                zoom.plot(frequency, gain, marker + "-", color=colour, markersize=4, linewidth=0.8)
    full.set_ylim(-60, 5)
    full.set_xlabel("frequency (kHz)")
    full.set_ylabel("iout / iin over DC (dB)")
    full.legend(loc="lower left", fontsize=8)
    zoom.set_xlim(0, 55)
    zoom.set_ylim(-2.0, 0.5)
    zoom.set_xlabel("frequency (kHz)")
    zoom.set_title("passband", fontsize=9)
    _finish(figure, [full, zoom], out)


# THD SPECTRUM
def thd(run, out, corners, benches):
    plt = _pyplot()
    start, stop = (float(part) * 1e-6 for part in _post_option(benches, "thd", "--record").split(":"))
    ((tone,),) = spectrum.tone_plan("thd")
    bins = tone * np.arange(1, int(500e3 / tone) + 1)
    figure, axis = plt.subplots(figsize=FIGURE, dpi=DPI)
    offsets = np.linspace(-0.25, 0.25, len(corners)) * tone / 1e3 if len(corners) > 1 else [0.0]
    for corner, offset in zip(corners, offsets):
        time, _, iout = spectrum.read_wave(_wave(run, "thd", corner))
        amplitudes = np.abs(spectrum.fourier(time, iout, start, stop, bins))
        relative = 20 * np.log10(np.maximum(amplitudes / amplitudes[0], 1e-12))
        marker, colour = _style(corner)
        axis.vlines(bins[1:] / 1e3 + offset, -140, relative[1:], color=colour, linewidth=1.2)
        axis.plot(bins[1:] / 1e3 + offset, relative[1:], marker, color=colour, markersize=3, label=corner)
    harmonics = bins[1:9] / 1e3
    axis.axvspan(harmonics[0] - 5, harmonics[-1] + 5, color="0.95", zorder=0, label="harmonics 2 to 9")
    axis.set_ylim(-120, 0)
    axis.set_xlim(0, 500)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("iout over the 10 kHz tone (dB)")
    _finish(figure, [axis], out, "upper right")


# WAKE-UP
def wake(run, out, corners, settings, benches):
    plt = _pyplot()
    enable = float(_post_option(benches, "wakeup", "--enable-us")) * 1e-6
    figure, (current, close, ready_axis) = plt.subplots(3, 1, figsize=(FIGURE[0], FIGURE[1] * 1.6), dpi=DPI, sharex=True,
                                                        gridspec_kw={"height_ratios": [2, 2, 1]})
    for corner in corners:
        _, colour = _style(corner)
        time, iout, ready = wakeup.read_wave(_wave(run, "wakeup", corner))
        vdd = settings[corner]["vdd"]
        figures = wakeup.wake_figures(time, iout, ready, enable, vdd)
        starts = enable + wakeup.CLOCK_S * np.arange(int((time[-1] - enable) // wakeup.CLOCK_S))
        averages = np.array([wakeup.window_average(time, iout, start, start + wakeup.CLOCK_S) for start in starts])
        ends = (starts + wakeup.CLOCK_S) * 1e6
        current.step(ends, averages * 1e6, where="pre", color=colour, label=f"{corner}, woken at {figures['wake_us']:.1f} us")
        close.step(ends, (averages - figures["settled_ua"] * 1e-6) * 1e9, where="pre", color=colour)
        ready_axis.plot(time * 1e6, ready / vdd, color=colour)
        for axis in (current, close, ready_axis):
            axis.axvline(enable * 1e6 + figures["wake_us"], color=colour, linestyle=":", linewidth=0.8)
    close.axhspan(-wakeup.TOLERANCE_A * 1e9, wakeup.TOLERANCE_A * 1e9, color="0.92", zorder=0)
    close.set_ylim(-4 * wakeup.TOLERANCE_A * 1e9, 4 * wakeup.TOLERANCE_A * 1e9)
    current.set_ylabel("iout (uA)")
    close.set_ylabel("from settled (nA)")
    current.legend(loc="lower right", fontsize=8)
    ready_axis.set_ylabel("ready / vdd")
    ready_axis.set_xlabel("time (us); en rises at 1 us; iout averaged over each clock period")
    _finish(figure, [current, close, ready_axis], out)


# ZERO INPUT
def settled_periods(run, out, corners, periods=2):
    plt = _pyplot()
    phases = zero_input.read_phases()
    period = phases[0][2]
    figure, axis = plt.subplots(figsize=FIGURE, dpi=DPI)
    for corner in corners:
        marker, colour = _style(corner)
        time, iout, _ = wakeup.read_wave(_wave(run, "wakeup", corner))
        first = np.floor(time[-1] / period) - periods
        inside = (time >= first * period) & (time <= (first + periods) * period)
        axis.plot((time[inside] - first * period) * 1e9, iout[inside] * 1e6, color=colour, linewidth=0.8, label=corner)
    for k in range(periods):
        for index, (start, stop, _) in enumerate(phases):
            axis.axvspan(k * period * 1e9 + start * 1e9, k * period * 1e9 + stop * 1e9, color="0.93" if index else "0.97", zorder=0)
    axis.set_xlim(0, periods * period * 1e9)
    axis.set_xlabel("time in the period (ns); ph1 light, ph2 darker")
    axis.set_ylabel("iout (uA)")
    _finish(figure, [axis], out, "lower right")


# LAYOUT
def layout(gds, out):
    import plot_layout

    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no such file (make core)")
    plot_layout.main([gds, "--out", out, "--dpi", "80"])


# SECTION
def section(run, plots, run_name, corners, rows, values, benches, root):
    """Draw every plot into plots[0] and return the Markdown that shows them, linked from plots[1]:
    the plots section and the zero-input plot."""
    folder, document = plots
    os.makedirs(folder, exist_ok=True)
    settings = dict(corners)
    order = [name for name, _ in corners]
    text = ["## Plots", ""]

    def link(name):
        return os.path.relpath(os.path.join(folder, name), document)

    def attempt(name, draw, title, caption, needs, into=text):
        if not needs:
            into.extend([f"The {title} was not drawn, because its bench has no value in {run_name}.", ""])
            return
        try:
            draw(os.path.join(folder, name))
        except (MeasurementError, PlotError, OSError, ValueError) as error:
            raise PlotError(f"plot {name}: {error}") from None
        into.extend([f"![{title}]({link(name)})", "", f"*{caption}*", ""])

    measured = {bench: _plain_corners(values, bench, rows, order) for bench in ("passband", "stopband")}
    response_corners = list(dict.fromkeys(measured["passband"] + measured["stopband"]))
    attempt("response.png", lambda out: response(run, out, measured), "response plot",
            f"Passband and stopband tone gains over DC at {_series(response_corners)}, over the ideal difference "
            f"equations, with the passband enlarged on the right. From the passband and stopband benches of {run_name}.",
            response_corners)
    thd_corners = _plain_corners(values, "thd", rows, order)
    attempt("thd_spectrum.png", lambda out: thd(run, out, thd_corners, benches), "output spectrum",
            f"Output spectrum of the 10 kHz tone at 1 uA peak on every 10 kHz bin to 500 kHz, over the fundamental, "
            f"at {_series(thd_corners)}. From the thd bench of {run_name}.",
            thd_corners)
    wake_corners = _plain_corners(values, "wakeup", rows, order)
    attempt("wakeup.png", lambda out: wake(run, out, wake_corners, settings, benches), "wake-up plot",
            f"Wake-up at zero input at {_series(wake_corners)}, with `iout` averaged over each clock period and the "
            f"wake-up time dotted. From the wakeup bench of {run_name}.",
            wake_corners)
    gds = os.path.join(root, CORE_GDS)
    attempt("node_mid_core.png", lambda out: layout(gds, out), "layout plot",
            f"Layout of the drawn core `node_mid_core` as `make core` draws it in the tree of {run_name}.", True)
    zero = []
    attempt("zero_input.png", lambda out: settled_periods(run, out, wake_corners), "plot of the output at zero input",
            f"`iout` at zero input over the last two whole clock periods at {_series(wake_corners)}. "
            f"From the wakeup bench of {run_name}.",
            wake_corners, zero)
    return "\n".join(text), "\n".join(zero)


def _series(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)
