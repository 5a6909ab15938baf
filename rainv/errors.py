"""The error types the command line turns into a one-line message and an exit code.

Exit codes (written in the README): 0 every binding row the command measures met, 1 a binding
row or a sign-off check failed, 2 a usage error (bad arguments, a malformed spec, an unknown cell,
corner or fault), 3 a failed run (a missing tool or kit, a failed or non-converging simulation, a
failed step).
"""

EXIT_OK = 0
EXIT_UNMET = 1
EXIT_USAGE = 2
EXIT_FAILED = 3


class RainvError(Exception):
    """A failed run: a missing tool or kit, a failed simulation or step (exit 3)."""

    exit_code = EXIT_FAILED


class UsageError(RainvError):
    """Bad input the user can correct before anything runs (exit 2)."""

    exit_code = EXIT_USAGE
