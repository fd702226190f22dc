# A generated cell came back with a library cell's geometry

A pfet drawn by the kit's generator into a new cell named pinv came back with a p-tap, a p-well
and a poly contact 2 um long, none of which the generator draws. Magic's `load` searches the
kit's libraries before it creates a cell, and the SRAM macro library holds a pinv of its own,
so the generator had drawn on top of that cell. Every cell made by a layout script now carries
the block's name as a prefix (ref_array_unit, ref_array_psw and so on). Note that the search
path also holds the current folder, so a stale .mag file in build/layout would be picked up
the same way.
