# ------------------------------------------------------------------
# plot_common.py   shared frame of the corner plots
# ------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = (("tt", "k"), ("slow", "b"), ("fast", "r"))


def two_panels():
    return plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)


def finish(figure, axes, titles, xlabel, suptitle, output):
    for axis, title in zip(axes, titles):
        axis.set_title(title)
        axis.set_xlabel(xlabel)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=3)
    figure.suptitle(suptitle, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
