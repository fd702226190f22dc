# ref_array tap strips reached VDD only through the well

The first extraction of the drawn ref_array passed DRC and failed LVS. signoff reported dummy
units whose terminals reached the rest of VDD only through the n-well. The dummies carry no
contact to metal 1, so that the gate and cascode lines can pass over them, and are tied to the
tap strips in li. In the channel between the two top rows and in the channel above the cascode
row no active unit touches the tap strip either, so those strips met VDD only through the well.
Two more metal 2 straps now run over the outer dummy columns and contact every tap strip through
mcon and via1. The gate and cascode lines stop 10 um short of the array's edge to leave them room.

The same extraction found the steering switches' well on a net of its own. The two VDD straps
that carry on down to the switch block had no via onto its well-tap rail, and now have one.
