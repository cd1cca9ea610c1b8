import subprocess
import time

ATTEMPTS = 3


def run(command, cwd, timeout):
    """The finished command, with its output captured.

    A start that the system refuses (an OSError other than a missing program) is tried again,
    three times in all, because one such start lost a CI run of the cal bench tests. A program
    that is not there fails at once."""
    for attempt in range(ATTEMPTS):
        try:
            return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise
        except OSError as error:
            refused = error
            time.sleep(2 * (attempt + 1))
    raise refused
