# Bench-only behavioural models

Each file defines one leaf cell with the ports of its schematic, so `benches/loop.py --behav CELL,...`
can close the loop with that block behavioural and the rest on transistors. They served to close the
loop first, before the transistor blocks existed, and to find which block's swap broke lock. Nothing
here is used by `signoff` or by CI's loop run, which is all transistors.
