"""Command bench model_spread: the model's output for one mismatch sample of the block runs.

signoff runs it once for each fixed-seed sample at the typical corner; the header it hands
over draws the sample's mismatch, which every block run of limitpump.blocks shares. The row
vout_sigma takes the sigma of vout_mv over the samples. The sample's TUNE code is its own, as
the wafer test picks it for each die.
"""

import sys

from limitpump import blocks, characterise, model, model_fit


def run():
    env = model_fit.environment()
    deck = blocks.Deck(env.header, env.netlist, env.folder / "blocks")
    params, found, points = characterise.parameters(deck, env.corner)
    point = model.solve(params, env.pin_dbm, env.rload)
    figures = {"vout_mv": 1e3 * point.vout, "swing_mv": 1e3 * point.swing,
               "servo_na": 1e9 * max(p.servo for p in points)}
    figures.update(model_fit.parameter_figures(params, point))
    return figures


if __name__ == "__main__":
    sys.exit(model_fit.main(run))
