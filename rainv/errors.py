"""The error types the command line turns into a one-line message and an exit code.

Exit codes (written in the README): 0 every binding row the command measures met, 1 a binding
row or a sign-off check failed, 2 a usage error (bad arguments, a malformed spec, an unknown cell,
corner or fault, an input that cannot be read, an output that cannot be written), 3 a failed run
(a missing tool or kit, a failed or non-converging simulation, a tool that could not run, the
cell's build folder in use by another run), 128 + N a run stopped by signal N (130 SIGINT, 143
SIGTERM).
"""

EXIT_OK = 0
EXIT_UNMET = 1
EXIT_USAGE = 2
EXIT_FAILED = 3


class RainvError(Exception):
    """A failed run: a missing tool or kit, a failed simulation, a tool that could not run
    (exit 3)."""

    exit_code = EXIT_FAILED


class UsageError(RainvError):
    """Bad input the user can correct before anything runs (exit 2)."""

    exit_code = EXIT_USAGE


class BenchFailed(RainvError):
    """The netlist benched failed the bench: ngspice ran the deck and failed (its failure lines,
    a figure without physical sense), or the bench cannot read the netlist (no subckt of the
    cell, other ports, no device where the cell's devices sit). A finding about that netlist: a
    bench exits 3 on it; in sign-off it is the verdict of the step that benched it (the extracted
    netlist of a faulty layout may not bench)."""
