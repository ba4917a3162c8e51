# CACE post-processing for the ncurve testbench. The bench writes the N-curve
# into its run folder, and ligret.post turns it into figures, the same
# arithmetic that signoff runs after the deck.
from pathlib import Path

from ligret.post import ncurve


def postprocess(results, conditions):
    figures = dict(ncurve(Path(conditions["simpath"])))
    return {name: [value] for name, value in figures.items()}
