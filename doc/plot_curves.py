"""Draw the datasheet's curves from the spec folder of one sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

# a checkout need not be installed to draw its plots
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cuarta import curves, measure  # noqa: E402
from cuarta.trim import RANGES, SUPPLIES, TRIM_SUPPLY  # noqa: E402

IREF_LIMIT_PCT = 5.0
WAKE_LIMIT_US = 20.0
PSRR_LIMIT_DB = 40.0

COLORS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c"}
SUPPLY_STYLES = {1.62: ":", 1.8: "-", 1.95: "--"}
RANGE_STYLES = {"1u": "-", "4u": "--"}
RANGE_LABELS = {"1u": "1 uA", "4u": "4 uA"}
LIMIT = {"color": "0.35", "linewidth": 1.0, "linestyle": "-."}

plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "0.88", "axes.titlesize": 10,
                     "legend.fontsize": 8, "legend.framealpha": 0.9, "axes.axisbelow": True, "savefig.dpi": 100})


def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(6.4, 4.0), squeeze=False)
    return fig, list(axes[0])


def save(fig, folder, name, run):
    fig.text(0.01, 0.012, f"{run}. Drawn by doc/plot_curves.py.", fontsize=6.5, color="0.3")
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.savefig(Path(folder, name))
    plt.close(fig)


def vref_temperature(vtc, folder, run):
    fig, (axis,) = figure()
    for corner, (temperatures, vref) in vtc.items():
        tc = measure.box_tc_ppm(temperatures, vref)
        axis.plot(temperatures, vref * 1e3, "o-", color=COLORS[corner], markersize=3,
                  label=f"{corner}, {tc:.1f} ppm/C")
    axis.set(xlabel="Temperature (C)", ylabel="VREF (mV)", title="VREF against temperature, 1.8 V, box TC")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.legend()
    save(fig, folder, "vref_temperature.png", run)


def iref_temperature(trim, folder, run):
    fig, axes = figure(2)
    for axis, name in zip(axes, RANGES):
        nominal = RANGES[name][1]
        for corner, result in trim.items():
            for supply in SUPPLIES:
                temperatures, iref = result.held_curve(name, supply)
                axis.plot(temperatures, (iref / nominal - 1) * 100, SUPPLY_STYLES[supply], color=COLORS[corner],
                          marker="o" if supply == TRIM_SUPPLY else None, markersize=3,
                          linewidth=1.6 if supply == TRIM_SUPPLY else 1.0)
        for limit in (-IREF_LIMIT_PCT, IREF_LIMIT_PCT):
            axis.axhline(limit, **LIMIT)
        codes = ", ".join(f"{corner} {result.codes[name]}" for corner, result in trim.items())
        axis.set(xlabel="Temperature (C)", title=f"{RANGE_LABELS[name]} range, codes {codes}",
                 ylim=(-1.3 * IREF_LIMIT_PCT, 1.3 * IREF_LIMIT_PCT))
    axes[0].set_ylabel("IREF error from nominal (%)")
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in trim]
    handles += [Line2D([], [], color="0.2", linestyle=SUPPLY_STYLES[supply], label=f"{supply:g} V") for supply in SUPPLIES]
    handles.append(Line2D([], [], label=f"{IREF_LIMIT_PCT:g}% limit", **LIMIT))
    axes[1].legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.86), ncol=3)
    fig.suptitle("IREF after the 27 C, 1.8 V trim", fontsize=10)
    save(fig, folder, "iref_temperature.png", run)


def wake(cases, folder, run):
    """Every corner at 1.8 V and at its slowest supply, from the slower range of each case."""
    fig, axes = figure(2)
    for axis, output, label in zip(axes, curves.WAKE_BANDS, ("VREF", "IREF")):
        times = curves.settle_times(cases, output)
        shown = {(corner, TRIM_SUPPLY) for corner in curves.CORNERS}
        shown |= {curves.slowest({key: value for key, value in times.items() if key[0] == corner})[:2]
                  for corner in curves.CORNERS}
        for corner, supply in sorted(shown, key=lambda key: (curves.CORNERS.index(key[0]), key[1])):
            name = max(RANGES, key=lambda name: times[corner, supply, name])
            time, signal = cases[corner, supply][name].normalised(output)
            settle = times[corner, supply, name] * 1e6
            axis.plot(time * 1e6, signal, SUPPLY_STYLES[supply], color=COLORS[corner], linewidth=1.4,
                      label=f"{corner} {supply:g} V, {settle:.1f} us")
            axis.plot(settle, 1.0, "o", color=COLORS[corner], markersize=4)
        band = curves.WAKE_BANDS[output]
        axis.axhspan(1 - band, 1 + band, color="0.9", zorder=0)
        axis.axvline(WAKE_LIMIT_US, **LIMIT)
        axis.set(xlabel="Time after EN (us)", ylim=(1 - 5 * band, 1 + 5 * band), xlim=(0, time[-1] * 1e6),
                 title=f"{label} over its final value, {band:.0%} band")
        axis.legend(loc="lower right", fontsize=7, borderaxespad=0.3)
    axes[0].set_ylabel("Normalised output")
    fig.suptitle(f"Wake-up from EN at code 16, {WAKE_LIMIT_US:g} us limit", fontsize=10)
    save(fig, folder, "wake.png", run)


def iref_code(trim, folder, run):
    fig, (axis,) = figure()
    for corner, result in trim.items():
        for name in RANGES:
            ratio = result.sweep[name] / RANGES[name][1]
            code = result.codes[name]
            axis.plot(range(len(ratio)), ratio, RANGE_STYLES[name], color=COLORS[corner], linewidth=1.2,
                      label=f"{corner}, {RANGE_LABELS[name]}, trimmed {code}")
            axis.plot(code, ratio[code], "o", color=COLORS[corner], markersize=4)
    axis.axhline(1.0, color="0.5", linewidth=0.8)
    axis.set(xlabel="Trim code", ylabel="IREF over nominal", xlim=(0, 31),
             title="IREF against trim code, 27 C and 1.8 V")
    axis.legend(ncol=2, loc="upper left")
    save(fig, folder, "iref_code.png", run)


def psrr(values, folder, run):
    fig, (axis,) = figure()
    corners = list(values)
    bars = axis.bar(corners, [values[corner] for corner in corners], width=0.5,
                    color=[COLORS[corner] for corner in corners])
    axis.bar_label(bars, fmt="%.1f dB", padding=3)
    axis.axhline(PSRR_LIMIT_DB, label=f"{PSRR_LIMIT_DB:g} dB limit", zorder=3, **LIMIT)
    axis.set(ylabel="PSRR (dB)", ylim=(0, 1.25 * max(values.values())),
             title=f"VREF supply rejection at 1 kHz, {curves.PSRR_SUPPLY:g} V")
    axis.grid(axis="x", visible=False)
    axis.legend(loc="upper right")
    save(fig, folder, "psrr.png", run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", help="spec folder of one sign-off run")
    parser.add_argument("out_folder")
    parser.add_argument("--run", required=True, help="what the run was, for each plot's footnote")
    args = parser.parse_args()

    # every input is read before any plot is drawn
    try:
        vtc = curves.vtc(args.run_folder)
        trim = curves.trim(args.run_folder)
        cases = curves.wake(args.run_folder)
        rejection = curves.psrr(Path(args.run_folder, "values.csv"))
        Path(args.out_folder).mkdir(parents=True, exist_ok=True)
        vref_temperature(vtc, args.out_folder, args.run)
        iref_temperature(trim, args.out_folder, args.run)
        wake(cases, args.out_folder, args.run)
        iref_code(trim, args.out_folder, args.run)
        psrr(rejection, args.out_folder, args.run)
    except (ValueError, OSError) as error:
        sys.exit(f"plot_curves: {' '.join(str(error).split())}")


if __name__ == "__main__":
    main()
