import re

from .. import sim


def body(path):
    """A signoff deck without its title line and .end, for sim.run to wrap in the corner's header."""
    lines = path.read_text().split("\n")
    return "\n".join(line for line in lines[1:] if not re.match(r"^\.end\s*$", line, re.I))


def run(path, leaves, bench):
    """The deck at this run's corner; returns the log."""
    title = path.read_text().split("\n")[0].lstrip("* ")
    return sim.run(body(path), path.stem, sim.folder(bench), title=title, leaves=leaves)
