# An exported testbench with its current cell replaced by a stand-in

import re


def with_cell(text, body, edits=()):
    """text with its .subckt cell replaced by body, and each (old, new) edit made exactly once."""
    start = re.search(r"^\.subckt cell .*$", text, re.M)
    assert start, "no .subckt cell in the deck"
    end = text.index("\n.ends", start.end())
    text = text[:start.start()] + body.rstrip("\n").replace("\n.ends cell", "") + text[end:]
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text
