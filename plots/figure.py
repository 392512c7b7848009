"""Datasheet figure files"""

import argparse
import io
from pathlib import Path

import matplotlib
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_IN = (6.4, 3.8)
DPI = 80


def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, **options)


def save_png(figure, path, software, description):
    """Write the figure as a small palette PNG with its generator and caption in text chunks."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", software)
    info.add_text("Description", description)
    image.save(path, optimize=True, pnginfo=info)


def finish(figure, axes, path, software, caption):
    """Grid, legend and caption on one set of axes, then the PNG."""
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    save_png(figure, path, software, caption)


def arguments(description, bench, png):
    """--run and --png of a plot script, defaulting to make plots' folders."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", type=Path, default=Path("build/plots") / bench,
                        help=f"--out folder of signoff sim for the {bench} bench")
    parser.add_argument("--png", type=Path, default=Path("doc") / png)
    return parser.parse_args()
