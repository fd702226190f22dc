# Generator ring vias and gate strips below the metal1 rules

With ring vias on all four sides at full coverage, the generator's top and bottom mcon strips
meet the side strips at the corners, which gave mcon width and spacing errors and a metal1 width
error on every device. At 80% coverage the 16/1 cascode's narrow ring still left 0.135 um of
metal1 between the top strip and the side strip. The top and bottom sides now use 70%, which
leaves 0.25 um on the narrowest ring.

The generator's gate contact strips for l = 0.15 and 0.35 um are 0.067 and 0.071 um², below
metal1's minimum area of 0.083 um². The strip that carries the gate is lengthened to its via
anyway, and the unused one on every small device is widened to 0.4 um.
