# ============================================================================
# datasheet_plots.py    Curves of the datasheet from the records
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

from .datasheet_inputs import EXTRACTED, MODEL, TYPICAL, DatasheetError

PNG_SIZE_IN   = (6.0, 4.0)
PNG_DPI       = 100
PNG_MAX_BYTES = 80_000


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Plot:
    file: str
    caption: str


CORNER_COLORS = ("black", "tab:red", "tab:blue", "tab:cyan", "tab:orange", "tab:purple",
                 "tab:green", "tab:brown")

STYLE = {
    "font.size":        8,
    "axes.grid":        True,
    "grid.alpha":       0.3,
    "lines.linewidth":  1.2,
    "lines.markersize": 5,
    "legend.fontsize":  7,
}


def _new_figure(columns=1):
    from matplotlib.figure import Figure

    figure = Figure(figsize=PNG_SIZE_IN, dpi=PNG_DPI, layout="constrained")
    axes = figure.subplots(1, columns, squeeze=False)[0]
    return figure, list(axes)


def _save(figure, path):
    figure.savefig(path, dpi=PNG_DPI, metadata={"Software": None},
                   pil_kwargs={"optimize": True})
    size = Path(path).stat().st_size
    if size > PNG_MAX_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {PNG_MAX_BYTES}")


def _colors(corners):
    if len(corners) > len(CORNER_COLORS):
        raise DatasheetError(f"{len(corners)} corners, colours for {len(CORNER_COLORS)}")
    return dict(zip(corners, CORNER_COLORS))


def _points(axis, x, y, color, label=None):
    axis.plot(x, y, "o", color=color, markerfacecolor="none", label=label)


def plot_power_sweep(records, path):
    sweep, efficiency = records["power_sweep"], records["efficiency"]
    model = sweep.select(TYPICAL, "model")
    model_eff = efficiency.select(TYPICAL, "model")
    checks = sweep.select(TYPICAL, "extracted")
    checks_eff = efficiency.select(TYPICAL, "extracted")

    figure, (axis,) = _new_figure()
    right = axis.twinx()
    right.grid(False)
    axis.plot(model["pin_dbm"], model["pout_dbm"], color="tab:blue", label="output power (dBm)")
    axis.plot(model["pin_dbm"], model["gain_db"], color="tab:green", linestyle="--",
              label="gain (dB)")
    right.plot(model_eff["pin_dbm"], model_eff["pae_pct"], color="tab:red", linestyle=":",
               label="PAE (%)")
    _points(axis, checks["pin_dbm"], checks["pout_dbm"], "tab:blue")
    _points(axis, checks["pin_dbm"], checks["gain_db"], "tab:green")
    _points(right, checks_eff["pin_dbm"], checks_eff["pae_pct"], "tab:red")

    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Output power (dBm), gain (dB)")
    right.set_ylabel("Power-added efficiency (%)")
    handles = axis.get_lines()[:2] + right.get_lines()[:1]
    handles.append(axis.plot([], [], "o", color="gray", markerfacecolor="none",
                             label=f"{EXTRACTED}, {TYPICAL}")[0])
    axis.legend(handles=handles, loc="lower right")
    _save(figure, path)


def plot_efficiency(records, corners, path):
    efficiency = records["efficiency"]
    colors = _colors(corners)
    checks = efficiency.select(TYPICAL, "extracted")

    figure, axes = _new_figure(2)
    for axis, column, label in zip(axes, ("drain_eff_pct", "pae_pct"),
                                   ("Drain efficiency (%)", "Power-added efficiency (%)")):
        for corner in corners:
            model = efficiency.select(corner, "model")
            axis.plot(model["back_off_db"], model[column], color=colors[corner], label=corner)
        _points(axis, checks["back_off_db"], checks[column], colors[TYPICAL],
                f"{EXTRACTED}, {TYPICAL}")
        axis.set_xlabel("Output back-off from OP1dB (dB)")
        axis.set_ylabel(label)
    axes[0].legend(loc="upper right")
    _save(figure, path)


def plot_am_pm(records, corners, path):
    sweep = records["power_sweep"]
    colors = _colors(corners)
    checks = sweep.select(TYPICAL, "extracted")

    figure, (axis,) = _new_figure()
    for corner in corners:
        model = sweep.select(corner, "model")
        axis.plot(model["pin_dbm"], model["am_pm_deg"], color=colors[corner], label=corner)
    _points(axis, checks["pin_dbm"], checks["am_pm_deg"], colors[TYPICAL],
            f"{EXTRACTED}, {TYPICAL}")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("AM-PM against the weakest drive (deg)")
    axis.legend(loc="lower left")
    _save(figure, path)


def plot_two_tone(records, path):
    tones = records["two_tone"]
    model = tones.select(TYPICAL, "model")
    checks = tones.select(TYPICAL, "extracted")

    figure, (axis,) = _new_figure()
    axis.plot(model["pin_tone_dbm"], model["pout_tone_dbm"], color="tab:blue",
              label="output tone")
    axis.plot(model["pin_tone_dbm"], model["pout_tone_dbm"] + model["im3_dbc"],
              color="tab:red", linestyle="--", label="third-order product")
    _points(axis, checks["pin_tone_dbm"], checks["pout_tone_dbm"], "tab:blue")
    _points(axis, checks["pin_tone_dbm"], checks["pout_tone_dbm"] + checks["im3_dbc"],
            "tab:red")
    axis.plot([], [], "o", color="gray", markerfacecolor="none", label=f"{EXTRACTED}, {TYPICAL}")
    axis.set_xlabel("Available input power of each tone (dBm)")
    axis.set_ylabel("Output power (dBm)")
    axis.legend(loc="upper left")
    _save(figure, path)


def plot_sparam(records, corners, path):
    from matplotlib.ticker import FuncFormatter, LogLocator

    network = records["sparam"]
    colors = _colors(corners)

    figure, axes = _new_figure(2)
    for corner in corners:
        data = network.select(corner, "extracted")
        axes[0].plot(data["frequency_ghz"], data["sdd21_db"], color=colors[corner], label=corner)
        axes[1].plot(data["frequency_ghz"], data["rollett_k"], color=colors[corner])
    axes[1].axhline(1.0, color="gray", linestyle="--", linewidth=0.8)
    for axis in axes:
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_xlabel("Frequency (GHz)")
    axes[0].set_ylabel("Sdd21 (dB)")
    axes[1].set_ylabel("Rollett k")
    if all(min(network.select(corner, "extracted")["rollett_k"]) > 0 for corner in corners):
        axes[1].set_yscale("log")
        axes[1].yaxis.set_major_locator(LogLocator(numticks=7))
    else:
        axes[1].set_yscale("symlog", linthresh=1.0)
    axes[0].legend(loc="lower right")
    _save(figure, path)


def plot_levels(records, corners, path):
    levels = records["levels"]
    colors = _colors(corners)

    figure, axes = _new_figure(2)
    for corner in corners:
        data = levels.select(corner, "extracted")
        on = data["level"] >= 0
        axes[0].plot(data["level"][on], data["pout_dbm"][on], "o-", color=colors[corner],
                     markerfacecolor="none", label=corner)
    typical = levels.select(TYPICAL, "extracted")
    on = typical["level"] >= 0
    axes[1].plot(typical["level"][on], typical["drain_eff_pct"][on], "o-", color="tab:blue",
                 markerfacecolor="none", label="drain efficiency")
    axes[1].plot(typical["level"][on], typical["pae_pct"][on], "s--", color="tab:red",
                 markerfacecolor="none", label="power-added efficiency")
    for axis in axes:
        axis.set_xlabel("Power level")
        axis.set_xticks(range(8))
    axes[0].set_ylabel("Output power (dBm)")
    axes[1].set_ylabel(f"Efficiency at {TYPICAL} (%)")
    axes[0].legend(loc="lower right")
    axes[1].legend(loc="upper left")
    _save(figure, path)


def plot_burst(records, path):
    burst = records["burst"].select(TYPICAL, "extracted")
    figure, (axis,) = _new_figure()
    right = axis.twinx()
    right.grid(False)
    axis.plot(burst["time_ns"], burst["envelope_dbm"], color="tab:blue",
              label="output envelope, each carrier cycle")
    right.step(burst["time_ns"], burst["level"], where="post", color="tab:red",
               linestyle="--", label="present level (-1 is off)")
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Output power (dBm)")
    right.set_ylabel("Power level")
    right.set_yticks(range(-1, 8))
    lines = axis.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right")
    _save(figure, path)


# ----------------------------------------------------------------------------
# Captions
# ----------------------------------------------------------------------------
def plan_plots(command, count, burst_command):
    return [
        (Plot("datasheet_power_sweep.png",
              f"Output power, gain and power-added efficiency against available input power "
              f"at {TYPICAL}. Lines are the {MODEL} and markers the {EXTRACTED} at {TYPICAL}, "
              f"both from doc/records/power_sweep.csv and doc/records/efficiency.csv "
              f"({command})."),
         lambda records, corners, path: plot_power_sweep(records, path)),
        (Plot("datasheet_efficiency.png",
              f"Drain efficiency and power-added efficiency against output back-off from "
              f"the {MODEL}'s output 1 dB compression point. Lines are the {MODEL} at the "
              f"{count} corners and markers the {EXTRACTED} at {TYPICAL}, from "
              f"doc/records/efficiency.csv ({command})."),
         plot_efficiency),
        (Plot("datasheet_am_pm.png",
              f"AM-PM against available input power, from the weakest drive. Lines are the "
              f"{MODEL} at the {count} corners and markers the {EXTRACTED} at {TYPICAL}, "
              f"from doc/records/power_sweep.csv ({command})."),
         plot_am_pm),
        (Plot("datasheet_two_tone.png",
              f"Output power of each tone and of the worse third-order product against the "
              f"available power of each tone, tones 1 MHz apart at {TYPICAL}. Lines are the "
              f"{MODEL} and markers the {EXTRACTED}, from doc/records/two_tone.csv "
              f"({command})."),
         lambda records, corners, path: plot_two_tone(records, path)),
        (Plot("datasheet_sparam.png",
              f"Sdd21 and Rollett k against frequency at the {count} corners, from the "
              f"{EXTRACTED} (Touchstone files of make touchstone), in "
              f"doc/records/sparam.csv ({command})."),
         plot_sparam),
        (Plot("datasheet_levels.png",
              f"Output power at full drive against power level at the {count} corners, and "
              f"drain and power-added efficiency at {TYPICAL}, from the steps testbench on "
              f"the {EXTRACTED}, in doc/records/levels.csv ({command})."),
         plot_levels),
        (Plot("datasheet_burst.png",
              f"Output envelope, cycle by cycle, while the control logic ramps the amplifier "
              f"from off to level 7 at one clock a step, with the level that its seg pins "
              f"set, at {TYPICAL} on the {EXTRACTED} with the logic in co-simulation, from "
              f"the burst testbench in doc/records/burst.csv ({burst_command})."),
         lambda records, corners, path: plot_burst(records, path)),
    ]
