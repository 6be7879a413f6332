#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hbt_nodes.py: thermal node of every npn13G2 in a deck
# ----------------------------------------------------------------------------
import sys


def statements(path):
    joined = []
    for raw in open(path):
        text = raw.split('$')[0].rstrip()
        if text.startswith('+') and joined:
            joined[-1] += ' ' + text[1:]
        elif text.strip() and not text.lstrip().startswith('*'):
            joined.append(text.strip())
    return joined


def instance(words):
    nets = [w for w in words[1:] if '=' not in w]
    if not nets:
        sys.exit(f"hbt_nodes: instance without a cell: {' '.join(words)}")
    return words[0].lower(), nets.pop().lower()


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: hbt_nodes.py CELLS DECK [DECK ...]")

    cells, top, current = {}, [], None
    for path in sys.argv[1:]:
        for text in statements(path):
            words = text.split()
            head = words[0].lower()
            if head == '.subckt':
                current = words[1].lower()
                cells[current] = []
            elif head == '.ends':
                current = None
            elif head.startswith('x'):
                (cells[current] if current else top).append(instance(words))

    nodes = []

    def walk(prefix, children):
        for name, cell in children:
            path = f"{prefix}{name}"
            if cell == 'npn13g2':
                nodes.append(f"{path}.t")
            elif cell in cells:
                walk(f"{path}.", cells[cell])

    walk('', top)
    if not nodes:
        sys.exit("hbt_nodes: no npn13G2 found")
    print('\n'.join(nodes))


main()
