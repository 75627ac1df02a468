"""Errors that the command line turns into one clear message (no traceback)."""


class LolatchError(Exception):
    """Bad input or a missing tool: the message names the fix."""


class MeasurementError(LolatchError):
    """A measurement that could not be made (no crossing, a failed .meas, a run that did not finish)."""


class NonMonotonicError(MeasurementError):
    """A pass/fail scan that is not monotonic in its swept variable."""

    def __init__(self, message: str, points: list[tuple[float, bool]]):
        super().__init__(message)
        self.points = points


def guarded(call) -> int:
    """Run a command line's `call()`: a LolatchError prints one line naming the fix and exits 2."""
    import sys
    try:
        return call()
    except LolatchError as e:
        print(f"lolatch: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
