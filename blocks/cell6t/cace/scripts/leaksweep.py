# CACE post-processing for the leaksweep testbench. The bench writes one sweep a
# stored state into its run folder, and ligret.leakage turns them into figures.
from pathlib import Path

from ligret.leakage import sweep_figures


def postprocess(results, conditions):
    figures = dict(sweep_figures(Path(conditions["simpath"])))
    return {name: [value] for name, value in figures.items()}
