# Shared guard rings failed Magic's DRC between device cells

In si_cell every device is drawn by the kit's generator in a cell of its own, and neighbouring
guard rings share a side: MJ with MJC, the J units with each other, the two memory device rows,
and every ring of the PMOS row with the J array's bottom side. Magic's full rules reported 416
"can't abut or partially overlap between subcells" errors on that layout, with licon and mcon
spacing errors where the contact strips of two rings met. Magic merges contacts only within one
cell, so the script now flattens the block before it writes the GDS.

The flat layout still had 162 metal1 spacing errors of 0.05 um. A generator ring's side strip
stops 0.025 um short of the band it shares with the ring above, so two stacked side strips never
touch. We join them with one metal1 strip over the whole stack in the J array and in the memory
device.
