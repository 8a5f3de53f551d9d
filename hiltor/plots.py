import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def finish(figure, axis, limits, xlabel, ylabel, title, path):
    axis.set_ylim(*limits)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
