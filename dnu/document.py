"""Generated parts of the documents"""

import os


def split(path, start, end, error):
    """Text of a document before its start marker and after its end marker."""
    if not os.path.isfile(path):
        raise error(f"document {path} is missing")
    with open(path) as handle:
        content = handle.read()
    counts = (content.count(start), content.count(end))
    if counts != (1, 1):
        raise error(f"document {path} must hold each of the markers {start} and {end} exactly once, "
                    f"not {counts[0]} and {counts[1]} times")
    head, rest = content.split(start)
    if end in head:
        raise error(f"document {path} has the end marker {end} before its start marker")
    return head, rest.split(end)[1]


def replace(path, start, end, text, error):
    """Put text between the markers, and change nothing else."""
    head, tail = split(path, start, end, error)
    with open(path, "w") as handle:
        handle.write(f"{head}{start}\n{text}\n{end}{tail}")
