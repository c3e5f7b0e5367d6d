# ------------------------------------------------------------------------------
# logic_results.py    results of the logic testbench runs
# ------------------------------------------------------------------------------

import re

RESULT = re.compile(r"^result (\S+) (pass|fail)$")
MISS = re.compile(r"^miss (\S+): (.+)$")
FIGURE = re.compile(r"^figure (\S+) = (\S+)$")
UNKNOWNS = re.compile(r"^reset_unknown_outputs = (\d+)$")


class LogicError(Exception):
    pass


def parse_run(text, expected):
    """Verdicts, misses and figures of one testbench run that must report every case in expected."""
    verdicts, misses, figures = {}, [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("result "):
            match = RESULT.match(line)
            if not match:
                raise LogicError(f"garbled result line: {line}")
            name, verdict = match.groups()
            if name in verdicts:
                raise LogicError(f"case {name} reported twice")
            verdicts[name] = verdict == "pass"
        elif line.startswith("miss "):
            match = MISS.match(line)
            if not match:
                raise LogicError(f"garbled miss line: {line}")
            misses.append(match.groups())
        elif line.startswith("figure "):
            match = FIGURE.match(line)
            if not match:
                raise LogicError(f"garbled figure line: {line}")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise LogicError(f"figure {match.group(1)} is not a number") from error
    missing = [name for name in expected if name not in verdicts]
    if missing:
        raise LogicError(f"no result for {', '.join(missing)}")
    unexpected = [name for name in verdicts if name not in expected]
    if unexpected:
        raise LogicError(f"unexpected cases {', '.join(unexpected)}")
    for name, passed in verdicts.items():
        listed = any(miss_case == name for miss_case, _ in misses)
        if passed == listed:
            raise LogicError(f"case {name} verdict disagrees with its misses")
    return verdicts, misses, figures


def parse_reset(text):
    """Outputs of torpor_ctrl left unknown after reset, from the Icarus run."""
    found = [int(match.group(1)) for line in text.splitlines() if (match := UNKNOWNS.match(line.strip()))]
    if len(found) != 1:
        raise LogicError(f"expected one reset_unknown_outputs line, found {len(found)}")
    return found[0]
