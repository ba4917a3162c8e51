# CACE post-processing for the pattern testbench. The bench writes the bit lines
# of its transient and the storage nodes of its two DC points at Vret into its
# run folder, and ligret.post counts the wrong bits, the same arithmetic that
# signoff runs after the deck.
from pathlib import Path

from ligret.post import pattern


def postprocess(results, conditions):
    figures = dict(pattern(Path(conditions["simpath"])))
    return {name: [value] for name, value in figures.items()}
