# ============================================================================
# plots.py : variogram, error and derate plots
# ============================================================================

from pathlib import Path

import matplotlib
import numpy as np

from .field.models import correlation

# No display on CI machines, so the file backend is chosen before pyplot loads.
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def variogram_plot(path, analysis, title):
    """Sample variogram with the ML fits of both models, with a nugget and without one."""
    sample = analysis["sample_variogram"]
    if not sample["gamma"]:
        raise ValueError(f"no sample variogram to plot for {analysis['map']}")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.plot(sample["distance_um"], sample["gamma"], "x", color="tab:red", label="sample (Matheron)")
    h = np.linspace(0.0, max(sample["upper_um"]), 400)
    styles = {"exponential": "tab:blue", "matern": "tab:green"}
    for row in analysis["joint"]:
        if row["method"] != "ML":
            continue
        gamma = row["sigma"] ** 2 * (1.0 - correlation(row["model"], row["params"], h)) + row["tau"] ** 2
        gamma[0] = 0.0
        label = f"{row['model']}, {'with nugget' if row['nugget'] else 'no nugget'}"
        axes.plot(h, gamma, "-" if row["nugget"] else "--", color=styles[row["model"]], label=label)
    axes.set_xlabel("distance (um)")
    axes.set_ylabel(f"semivariance ({analysis['unit']}^2)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return _save(figure, path)


def error_histogram(path, errors, label, unit, title, bins=20):
    """Histogram of errors with the median marked, for recovery and check reports."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{label}: the errors are empty or not finite")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.hist(errors, bins=bins, color="tab:blue", alpha=0.8)
    median = float(np.median(errors))
    axes.axvline(median, color="tab:red", label=f"median {median:.4g} {unit}")
    axes.set_xlabel(f"{label} ({unit})")
    axes.set_ylabel("count")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    return _save(figure, path)


def derate_plot(path, derate, depths, title):
    """Late and early derate against depth, one line for each distance."""
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(derate.distances)))
    for row, (distance, colour) in enumerate(zip(derate.distances, colours)):
        axes.plot(depths, derate.derates["late"][row], "-o", color=colour, markersize=3, label=f"{distance:g} um")
        axes.plot(depths, derate.derates["early"][row], "--o", color=colour, markersize=3)
    axes.axhline(1.0, color="black", linewidth=0.6)
    axes.set_xscale("log", base=2)
    axes.set_xlabel("logic depth")
    axes.set_ylabel("derate (late solid, early dashed)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, title="distance", title_fontsize=7)
    axes.grid(alpha=0.3)
    return _save(figure, path)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
