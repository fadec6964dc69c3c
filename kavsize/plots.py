"""PNG plots of kavsize char (build/char/plots/): gm/ID curves, triode gm against VDS, and the
Pelgrom fit beside the kit's line. Drawn with matplotlib's Agg back end; each plot is returned as
bytes, so that kavsize.char writes it with the tables (temporary name, then rename)."""
import io
import math

import numpy as np

from . import char

FLOOR_A_PER_UM = 1e-11   # gm/ID curves from this ID/W up (below it the junction leakage is a part of ID)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _png(fig, plt):
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90)
    plt.close(fig)
    return buf.getvalue()


def char_plots(results, corners, devices, fits, kit):
    """{'plots/NAME.png': bytes}. results as kavsize.char.run_char collects them."""
    plt = _pyplot()
    corner = "tt" if "tt" in corners else corners[0]
    tables = results[("tables", corner)]
    out = {}
    ti = char.TEMPS_C.index(27.0)

    # gm/ID against ID/W, every L, 27 C, VDS 1.7 V (the gm/ID grid point nearest the common mode)
    fig, axes = plt.subplots(1, len(devices), figsize=(5.5 * len(devices), 4.2), squeeze=False)
    vds_pick = min(char.grid(char.GMID_VDS), key=lambda v: abs(v - 1.65))
    for ax, dev in zip(axes[0], devices):
        rows = tables[("gmid", dev)]
        for l in char.L_UM:
            m = (rows[:, 0] == 27.0) & (rows[:, 1] == l) & (np.abs(rows[:, 2] - vds_pick) < 1e-9) & (rows[:, 8] >= FLOOR_A_PER_UM)
            ax.semilogx(rows[m, 8], rows[m, 7], label=f"L {l:g} um")
        ax.set_xlabel("ID/W (A/um)")
        ax.set_ylabel("gm/ID (1/V)")
        ax.set_title(f"{dev}, {corner}, 27 C, |VDS| {vds_pick:g} V")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    out["plots/gmid.png"] = _png(fig, plt)

    # triode gm against VDS, L 20 um, 27 C, several VGS
    fig, axes = plt.subplots(1, len(devices), figsize=(5.5 * len(devices), 4.2), squeeze=False)
    l_pick = char.L_UM[-1]
    for ax, dev in zip(axes[0], devices):
        rows = tables[("triode", dev)]
        for vgs in (1.35, 1.65, 2.25, 3.3):
            m = (rows[:, 0] == 27.0) & (rows[:, 1] == l_pick) & (np.abs(rows[:, 2] - vgs) < 1e-9)
            ax.plot(rows[m, 3], rows[m, 5] * 1e6, label=f"|VGS| {vgs:g} V")
        ax.set_xlabel("|VDS| (V)")
        ax.set_ylabel(f"gm (uS), W {char.W_UM:g} um")
        ax.set_title(f"{dev} triode, {corner}, 27 C, L {l_pick:g} um")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    out["plots/triode.png"] = _png(fig, plt)

    # Pelgrom: a pair's sigma against 1/sqrt(WL), each corner, the fit and the kit's line
    fig, axes = plt.subplots(2, len(devices), figsize=(5.5 * len(devices), 8), squeeze=False)
    for j, dev in enumerate(devices):
        for c in corners:
            rows = results[("pelgrom", c)][dev]
            x = 1.0 / np.sqrt(rows[:, 0] * rows[:, 1])
            axes[0][j].plot(x, rows[:, 3], "o", label=f"{c} pairs")
            axes[1][j].plot(x, rows[:, 4], "o", label=f"{c} pairs")
        rows = results[("pelgrom", corners[0])][dev]
        x = 1.0 / np.sqrt(rows[:, 0] * rows[:, 1])
        kb = [char.kit_sigma_pair(kit, dev, r[0], r[1])[1] for r in rows]
        axes[1][j].plot(x, kb, "kx", label="kit with its dW, dL terms, by geometry")
        xs = np.linspace(0, 1.05, 20)
        f = fits[(dev, corner)]
        axes[0][j].plot(xs, f["avt_pair_mv_um"] * xs, "-", label=f"fit {corner}: {f['avt_pair_mv_um']:.2f} mV um a pair")
        axes[0][j].plot(xs, math.sqrt(2) * kit[dev]["avt_mv_um"] * xs, "--",
                        label=f"kit: sqrt(2) x {kit[dev]['avt_mv_um']:g} mV um")
        axes[1][j].plot(xs, f["abeta_pair_pct_um"] * xs, "-",
                        label=f"fit {corner}, area term: {f['abeta_pair_pct_um']:.3f} %um a pair")
        axes[1][j].plot(xs, math.sqrt(2) * kit[dev]["abeta_pct_um"] * xs, "--",
                        label=f"kit: sqrt(2) x {kit[dev]['abeta_pct_um']:g} %um")
        axes[0][j].set_ylabel("sigma(dVT) of a pair (mV)")
        axes[1][j].set_ylabel("sigma(dbeta/beta) of a pair (%)")
        for ax in (axes[0][j], axes[1][j]):
            ax.set_xlabel("1/sqrt(W L) (1/um)")
            ax.set_title(dev)
            ax.grid(True, alpha=0.3)
            ax.legend(fontsize=7)
    out["plots/pelgrom.png"] = _png(fig, plt)
    return out
