"""One error type: the CLI prints its message as one line and exits 2."""


class BupalError(Exception):
    """Bad input: names the file, the entry and the limit."""
