# CACE post-processing for the hold testbench. The bench writes one hold
# butterfly a supply into its run folder, and ligret.post turns them into
# figures, the same arithmetic that signoff runs after the deck.
from pathlib import Path

from ligret.post import hold


def postprocess(results, conditions):
    figures = dict(hold(Path(conditions["simpath"])))
    return {name: [value] for name, value in figures.items()}
