import pathlib
import re


def circuit(path):
    """The circuit of a plain ngspice deck: every line but its title, control block and .end, with
    relative includes made absolute. Raises OSError for a missing deck."""
    path = pathlib.Path(path)
    body, inside = [], False
    for line in path.read_text().splitlines()[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word != ".end":
            match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
            if match and not pathlib.Path(match.group(1)).is_absolute():
                line = f".include {(path.parent / match.group(1)).resolve()}"
            body.append(line)
    return body
