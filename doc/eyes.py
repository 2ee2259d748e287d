import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main():
    ap = argparse.ArgumentParser(description="the lane bench's far-end eyes of every corner in one figure")
    ap.add_argument("runs", help="the lane bench's run folder, holding CORNER/eye.png")
    ap.add_argument("out", help="PNG to write")
    a = ap.parse_args()
    paths = [os.path.join(a.runs, c, "eye.png") for c in CORNERS]
    missing = [p for p in paths if not os.path.exists(p)]
    if missing:
        print(f"eyes: no eye plot at {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)
    fig, axes = plt.subplots(len(paths), 1, figsize=(6.4, 3.8 * len(paths)), dpi=60)
    for ax, path in zip(axes, paths):
        ax.imshow(mpimg.imread(path), interpolation="antialiased")
        ax.axis("off")
    fig.tight_layout(pad=0.1)
    fig.canvas.draw()
    # a 32-colour palette keeps the plot small; the traces are one colour on white
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    image.quantize(colors=32).save(a.out, optimize=True)
    plt.close(fig)
    print(f"eyes: {a.out}, {os.path.getsize(a.out) // 1024} kB")


if __name__ == "__main__":
    main()
