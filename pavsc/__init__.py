"""pavsc measurement code: the figures that the benches print are computed here.

Each module reads what an ngspice deck wrote, and raises MeasureError where the input is missing,
garbled or does not hold what the figure needs; a figure is never guessed.
"""


class MeasureError(RuntimeError):
    """An input that a figure needs is missing, unreadable or incomplete."""


def print_figures(figures):
    """Print each figure as 'name = value', the line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_post(tag, main, argv):
    """Run a post script's main(argv); a MeasureError ends it with exit status 1 and its reason."""
    import sys
    try:
        main(argv)
    except MeasureError as err:
        sys.exit(f"{tag}: {err}")
