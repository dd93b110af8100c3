# ==================================================================================================
# pavsc/__init__.py
# Measurement code of the benches
# ==================================================================================================


class MeasureError(RuntimeError):
    """An input that a figure needs is missing, unreadable or incomplete."""


def print_figures(figures):
    """Print each figure as 'name = value', the line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_post(tag, main, argv):
    """Run a post script's main(argv); a MeasureError exits with status 1 and its reason."""
    import sys
    try:
        main(argv)
    except MeasureError as err:
        sys.exit(f"{tag}: {err}")
