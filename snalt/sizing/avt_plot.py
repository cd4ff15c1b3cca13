"""Plot of the A_VT fit"""

import math

import numpy as np

from snalt.sizing.avt_fit import sigma_dvt_mv


def draw(document, path):
    """Sigma of ΔVT against 1/sqrt(W L), one panel for each device type, with the fitted line of each length."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    markers = {0.5: "o", 1.0: "s", 2.0: "^"}
    for axis, device in zip(axes, ("nfet", "pfet")):
        for index, fit in enumerate(fit for fit in document["fits"] if fit["device"] == device):
            colour = f"C{index}"
            length = fit["l_um"]

            # measured sizes, marked by finger width
            for size in fit["sizes"]:
                axis.plot(1 / math.sqrt(size["area_um2"]), size["sigma_dvt_mv"], markers.get(size["finger_w_um"], "x"),
                          color=colour, markersize=5, fillstyle="none")

            # fitted line of each finger width in the sweep
            for finger_w in sorted({size["finger_w_um"] for size in fit["sizes"]}):
                widths = np.geomspace(0.4, 20, 60)
                x = 1 / np.sqrt(widths * length)
                y = [sigma_dvt_mv(fit, width, length, finger_w) for width in widths]
                label = f"L = {length:g} um" if not fit["extra_terms"] else f"L = {length:g} um, finger {finger_w:g} um"
                if fit["extra_terms"] or finger_w == min(size["finger_w_um"] for size in fit["sizes"]):
                    axis.plot(x, y, "-", color=colour, linewidth=1, alpha=0.4 + 0.2 * finger_w, label=label)
        axis.set_title(f"{document['kit']} {device}")
        axis.set_xlabel("1/sqrt(W L) (1/um)")
        axis.set_ylabel("sigma of dVT (mV)")
        axis.set_xlim(left=0)
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
