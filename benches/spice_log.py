"""What an ngspice log says of its analyses: the failures, and the operating points reached only by a fallback.

When the direct Newton iteration of an operating point fails, ngspice steps gmin (dynamic, then true or
spice3) and then the sources. A stepping that completes returns to the circuit's own gmin and sources, so
its operating point is the circuit's; it is counted, not failed. A stepping that fails passes on to the
next, and an operating point fails when its source stepping fails or when no stepping it started completes.
"""

import re

STEPPING = r"(dynamic gmin|true gmin|spice3 gmin|source)"
START = re.compile(r"^note: starting " + STEPPING + " stepping", re.IGNORECASE)
COMPLETED = re.compile(r"^note: " + STEPPING + " stepping completed", re.IGNORECASE)
STEP_FAILED = re.compile(r"^warning: " + STEPPING + " stepping failed", re.IGNORECASE)
# the prompt that ngspice prints before a command's output in pipe mode
PROMPT = re.compile(r"^ngspice \d+ -> ")
# an error line, a failed measurement ("failed!"), a failed source stepping, an aborted analysis
FAILURE = re.compile(r"^error|failed|simulation\(s\) aborted|iteration limit reached|timestep too small",
                     re.IGNORECASE)


class SpiceLogError(Exception):
    pass


def fallbacks(lines):
    """The number of operating points that converged only by a stepping; a failure raises SpiceLogError."""
    count = 0
    stepping = False
    failures = []
    for line in lines:
        text = PROMPT.sub("", line.strip())
        if START.match(text):
            stepping = True
        elif COMPLETED.match(text):
            if not stepping:
                failures.append(f"a stepping completed that no line started: {text}")
            count += stepping
            stepping = False
        elif STEP_FAILED.match(text):
            if not stepping:
                failures.append(f"a stepping failed that no line started: {text}")
            if STEP_FAILED.match(text).group(1).lower() == "source":
                failures.append(text)
                stepping = False
        elif FAILURE.search(text):
            failures.append(text)
    if stepping:
        failures.append("an operating point whose stepping never completed")
    if failures:
        raise SpiceLogError(" | ".join(failures[:3]))
    return count
