"""Datasheet figure files"""

import io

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
