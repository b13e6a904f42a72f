"""gm/ID sizing, netlists and layouts of fully differential Miller OTAs."""

__version__ = "0.1.0"


class SculpinError(Exception):
    """An error that ends a command with one line and writes nothing."""
