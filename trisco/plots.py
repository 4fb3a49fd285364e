"""Small PNG plots for the datasheet."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path):
    path = pathlib.Path(path)
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return {name: data[:, i] for i, name in enumerate(names)}


CORNER_NAMES = {"typ": "typical", "slow": "slow", "fast": "fast"}


def lock(run, png, corner="typ"):
    """Reference-to-DCO phase a reference cycle, from the loop run's cycle table."""
    table = read_table(pathlib.Path(run) / "cycles.txt")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    early = table["early"] > 0
    ax.plot(table["edge_ns"], table["phase_ps"], color="0.6", lw=0.8)
    ax.plot(table["edge_ns"][early], table["phase_ps"][early], "v", ms=3, label="early")
    ax.plot(table["edge_ns"][~early], table["phase_ps"][~early], "^", ms=3, label="late")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("reference - DCO crossing (ps)")
    ax.set_title(f"Closed loop on transistors, gear B, {CORNER_NAMES[corner]}\n"
                 "(make loop, extracted DCO core and coarse bank, other blocks schematic)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


def settle(run, png):
    """Tuning words and state of the behavioural settling run."""
    run = pathlib.Path(run)
    table = read_table(run / "settle_words.txt")
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True)
    t = table["time_us"]
    axes[0].plot(t, table["freq_mhz"], lw=0.7)
    axes[0].set_ylabel("DCO - 3200 (MHz)\ncycle mean", fontsize=8)
    axes[1].step(t, table["acq"], where="post", lw=0.8, label="acquisition word")
    axes[1].step(t, table["dac"], where="post", lw=0.8, label="DAC code")
    axes[1].legend(fontsize=7)
    axes[2].step(t, table["state"], where="post", lw=0.8)
    axes[2].set_yticks(range(6))
    axes[2].set_yticklabels(["reset", "acq", "gear A", "gear B", "gear C", "track"], fontsize=7)
    axes[2].set_xlabel("time (us)")

    # Mark the rise of lock
    locked = np.nonzero(table["lock"] > 0)[0]
    if locked.size:
        for ax in axes:
            ax.axvline(t[locked[0]], color="0.4", ls="--", lw=0.8)
        axes[2].text(t[locked[0]], 0.3, " lock", fontsize=7)
    axes[0].set_title(f"Behavioural normal start, typical ({run.name}): DCO and divider fitted\n"
                      "to their benches, transistor sampler, TDC and DAC, RTL by d_cosim", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


def tuning(run, png):
    """Coarse bands against the acquisition word, from the dco bench's log."""
    rows = []
    for line in (pathlib.Path(run) / "run.log").read_text().splitlines():
        words = line.replace(":", "").split()
        if len(words) >= 5 and words[0] == "band" and words[1].isdigit():
            rows.append([int(words[1])] + [float(w) for w in words[2:5]])
    if len(rows) != 16:
        raise SystemExit(f"plots: {len(rows)} bands in {run}/run.log, expected 16")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, low, middle, high in rows:
        ax.plot([0, 32, 63], [low, middle, high], lw=0.8, color=plt.cm.viridis(band / 15))
    ax.axhspan(3.12, 3.28, color="0.85", zorder=0, label="3.12 to 3.28 GHz")
    ax.set_xlabel("acquisition word")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("DCO tuning, 16 coarse bands, typical (extracted core and coarse bank, dco bench)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


if __name__ == "__main__":
    kind, run, png = sys.argv[1:4]
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    {"lock": lock, "settle": settle, "tuning": tuning}[kind](run, png, *sys.argv[4:])
