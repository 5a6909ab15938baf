"""The one error type the command line turns into a one-line message and a non-zero exit."""


class RainvError(Exception):
    """A user-facing failure: bad input, a missing tool or kit, a failed simulation or step."""
