"""Crops an xschem SVG export to its drawing and writes a small PNG: python3 plots/schematic.py SVG PNG"""

import subprocess
import sys
import tempfile

import matplotlib.image
import numpy as np

WIDTH_PX = 1400
MARGIN_PX = 12

svg, png = sys.argv[1:3]
with tempfile.NamedTemporaryFile(suffix=".png") as full:
    subprocess.run(["rsvg-convert", "-w", str(2 * WIDTH_PX), "-b", "white", svg, "-o", full.name], check=True)
    image = matplotlib.image.imread(full.name)

# bounding box of everything that is not white
ink = np.where(image[:, :, :3].min(axis=2) < 0.95)
if len(ink[0]) == 0:
    sys.exit(f"{svg}: nothing drawn")
top, bottom = max(ink[0].min() - MARGIN_PX, 0), ink[0].max() + MARGIN_PX
left, right = max(ink[1].min() - MARGIN_PX, 0), ink[1].max() + MARGIN_PX
cropped = image[top:bottom, left:right, :3]

# halve by averaging 2 x 2 blocks, which keeps thin wires visible
rows, columns = (cropped.shape[0] // 2) * 2, (cropped.shape[1] // 2) * 2
small = cropped[:rows, :columns].reshape(rows // 2, 2, columns // 2, 2, 3).mean(axis=(1, 3))
matplotlib.image.imsave(png, small)
