# VPARK sat far below the bus voltage

The first park cut held VPARK at 0.55 to 0.63 V while the memory cells sample the bus at about
0.80 V at tt. A cell parked there has about 0.25 V less on its IO than on the bus, which
squeezes its regulated cascode while it holds.
The sink devices were made longer (W = 2, L = 2, four in parallel), which raises VPARK to 0.70 V
with no load and 0.77 V while sinking 20 uA.
