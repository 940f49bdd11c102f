# Second method for the toggle rate

Made by `.venv/bin/python -m usableshift.benches.toggle_compare` in build/toggle_compare. It runs the toggle bench's search on us_lsup_x1 at tt, once on the netlist that `signoff extract` writes (Magic) and once on a KLayout-PEX 2.5D extraction of the same GDS, and compares both with a hand estimate from the two delays and the duty window.

| Method | Rate (MHz) | Over Magic's |
| --- | --- | --- |
| Magic extraction, toggle search | 1596 | 1 |
| KLayout-PEX extraction, toggle search | 1382 | 0.866 |
| hand estimate, (0.6 - 0.5) / \|fall delay - rise delay\| | 1758 | 1.101 |

The rates must agree within a factor of 1.25.

At a fixed rate below the bench's, the duty of Y and its polarity against the input show which edge is the slow one. A duty above 50% means that Y falls later than it rises.

| Netlist | Rate (MHz) | Duty of Y | Polarity | Rise delay (ps) | Fall delay (ps) |
| --- | --- | --- | --- | --- | --- |
| Magic | 798.2 | 46.5% | follows A | 448 | 391 |
| KLayout-PEX | 798.2 | 45.7% | follows A | 531 | 465 |
