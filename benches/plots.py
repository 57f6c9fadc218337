#!/usr/bin/env python3
"""Plots of the datasheet, each from one named run (generated PNGs; this script is their command line, the
plotting functions are lanesim.plots).

    plots.py training RUN_FOLDER OUT.png [LABEL]   training trace (model): t1 t2 t3 th, offsets and phase
                                          against UI from reset, from RUN_FOLDER/train_A.json of benches/link.py
    plots.py eyes LANE_FOLDER OUT.png [LABEL]      eyes at both summer outputs (transistors) from a lane
                                          run folder (lane.txt and measure.json of benches/lane.py): two UI
                                          of the summer difference around each sampling instant of the
                                          compared window, coloured by the decided bit

    plots.py bathtub MODEL_FOLDER OUT.png [LABEL]  bathtub of the error-rate estimate (model): log10 BER
                                          against a sampling-phase offset added to the data samples'
                                          phase errors of training run B (model/ber.py bathtub_log10),
                                          one curve for each corner folder (tt, slow, fast) under
                                          MODEL_FOLDER (the model bench's folder of a sign-off run,
                                          each with params.json and train_B.json of benches/link.py)

LABEL (default: the folder) names the run in the plot's title; the README names it too.
"""
import sys
from pathlib import Path

from lanesim.plots import BATHTUB_CORNERS, bathtub_of_run, plot_bathtub, plot_eyes, plot_training


def main(argv):
    if len(argv) not in (3, 4) or argv[0] not in ("training", "eyes", "bathtub"):
        raise SystemExit(__doc__)
    label = argv[3] if len(argv) == 4 else None
    if argv[0] == "bathtub":
        curves = {c: bathtub_of_run(Path(argv[1]) / c) for c in BATHTUB_CORNERS if (Path(argv[1]) / c).is_dir()}
        plot_bathtub(curves, argv[2], label or argv[1])
        return 0
    (plot_training if argv[0] == "training" else plot_eyes)(argv[1], argv[2], label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
