import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from virta import measure  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def spectrum_dbfs(codes):
    """Power of each bin of a code record against a full-scale sine, DC removed."""
    codes = np.asarray(codes, dtype=float)
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2 / codes.size**2
    power[1:] *= 2
    full_scale = (measure.CODES / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-12))


def spectra(model_codes, transistor_codes, path, model_label, transistor_label):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, codes, label in ((axes[0], model_codes, model_label), (axes[1], transistor_codes, transistor_label)):
        power = spectrum_dbfs(codes)
        frequency = np.arange(power.size) / len(codes) * 50
        axis.plot(frequency[1:], power[1:], linewidth=0.6 if len(codes) > 256 else 1.0,
                  marker=None if len(codes) > 256 else ".")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        axis.set_ylim(-110, 5)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("power (dBFS)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def transfer(levels, trimmed, untrimmed, path, label):
    """Transfer curve of the first instance, and INL and DNL of every instance before and after trim."""
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.0))
    codes = np.sum(levels[:, None] > trimmed[0][None, :], axis=1)
    axes[0].plot(levels * 1e3, codes, linewidth=0.8)
    axes[0].set_xlabel("differential input (mV)", fontsize=8)
    axes[0].set_ylabel("code", fontsize=8)
    axes[0].set_title(f"transfer, one trimmed instance", fontsize=8)

    index = np.arange(1, measure.CODES)
    for axis, function, name in ((axes[1], measure.inl, "INL"), (axes[2], measure.dnl, "DNL")):
        for curves, colour, state in ((untrimmed, "tab:orange", "before trim"), (trimmed, "tab:blue", "after trim")):
            values = np.array([function(curve) for curve in curves])
            x = index if name == "INL" else index[:-1] + 0.5
            axis.fill_between(x, values.min(axis=0), values.max(axis=0), color=colour, alpha=0.35, label=state)
        axis.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(-0.5, color="grey", linewidth=0.6, linestyle="--")
        axis.set_xlabel("transition", fontsize=8)
        axis.set_ylabel(f"{name} (LSB)", fontsize=8)
        axis.set_title(f"{name}, range of {len(trimmed)} instances", fontsize=8)
    axes[1].legend(fontsize=7, loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def offsets(before, after, path, label):
    """Histograms of comparator thresholds against their taps before and after trim."""
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(-15, 15.25, 0.5)
    axis.hist(np.ravel(before) * 1e3, bins=bins, alpha=0.6, label="before trim, code 8")
    axis.hist(np.ravel(after) * 1e3, bins=bins, alpha=0.6, label="after trim")
    axis.set_xlabel("threshold against its tap (mV)", fontsize=8)
    axis.set_ylabel("comparators", fontsize=8)
    axis.set_title(label, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

