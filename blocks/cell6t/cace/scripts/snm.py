# CACE post-processing for the snm testbench. The bench writes butterfly
# curves into its run folder, and ligret.post turns them into figures, the
# same arithmetic that signoff runs after the deck.
from pathlib import Path

from ligret.post import snm


def postprocess(results, conditions):
    figures = dict(snm(Path(conditions["simpath"])))
    return {name: [value] for name, value in figures.items()}
