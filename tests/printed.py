"""Figures that a deck prints as 'name = number', read back by the tests of the decks."""
import re


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found
