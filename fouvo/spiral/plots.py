# -----------------------------------------------------------------------------
# plots.py   Study figures after the paper's Section IV
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from fouvo import FouvoError, files

PANELS = (
    ("srf_mhz", "rp_ohm", "SRF (MHz)",      "Rp (ohm)"),
    ("l_nh",    "rp_ohm", "L (nH)",         "Rp (ohm)"),
    ("d_um",    "rp_ohm", "diameter (um)",  "Rp (ohm)"),
    ("d_um",    "q",      "diameter (um)",  "Q"),
)


def shape_figure(shape, part, generations, path):
    """Four panels of one shape: the grid's spirals in the window, the winners
    of every generation of the capped searches, and the picks at each cap."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise FouvoError("matplotlib is not installed; install the plot extra") from None

    cloud = part["grid"]["cloud"]
    winners = {key: np.concatenate([np.asarray(run["winners"][key]) for name, run in part["runs"].items()
                                    if name.startswith(("max_rp@", "max_q@"))])
               for key in ("d_um", "l_nh", "q", "rp_ohm", "srf_mhz")}
    figure, axes = plt.subplots(2, 2, figsize=(9.0, 7.0), constrained_layout=True)

    for axis, (x, y, x_label, y_label) in zip(axes.flat, PANELS):
        axis.scatter(cloud[x], cloud[y], s=2, color="0.80", label="dense grid, in the L window", rasterized=True)
        axis.scatter(winners[x], winners[y], s=2, color="0.45", label="generation winners", rasterized=True)
        for row in part["picks"]:
            cap = f"{row['cap_um']:g} um"
            axis.scatter(row["max_rp"][x], row["max_rp"][y], marker="^", s=60, color="tab:red",
                         edgecolor="black", zorder=3, label="max-Rp pick")
            axis.scatter(row["max_q"][x], row["max_q"][y], marker="s", s=45, color="tab:blue",
                         edgecolor="black", zorder=3, label="max-Q pick")
            axis.annotate(cap, (row["max_rp"][x], row["max_rp"][y]), fontsize=7, xytext=(4, 4),
                          textcoords="offset points")
        for name, marker, color, label in (("vco", "D", "tab:orange", "VCO goal winner"),
                                           ("max_rp", "P", "tab:purple", "max-Rp, min-d winner"),
                                           ("equal", "*", "tab:green", "equal-weight winner")):
            winner = part["runs"][name]["best"]
            axis.scatter(winner[x], winner[y], marker=marker, s=70, color=color, edgecolor="black", zorder=3,
                         label=label)
        axis.set_xlabel(x_label)
        axis.set_ylabel(y_label)
        axis.grid(True, color="0.9")

    handles, labels = axes.flat[0].get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.flat[0].legend(unique.values(), unique.keys(), fontsize=7, loc="best", markerscale=1.0)
    figure.suptitle(f"{shape} spirals on SG13G2, {generations} generations a search")
    try:
        with files.replacing(path) as temporary:
            figure.savefig(temporary, dpi=90)
    finally:
        plt.close(figure)
    return Path(path)
