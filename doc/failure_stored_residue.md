# Stored residue with b = 1 missed once the benches used the real bias lines

When `dbl` took VGR, VCR and the reference current from the real blocks instead of a unit with an
ideal buffer and a B-source, the residue that H stores with b = 1 came out 0.34 to 0.50 % off in
local slope at ss_cold (0.33 to 0.42 % at tt and ff_hot), while the doubled residue stayed within
0.034 % and the residue stored with b = 0 within 0.12 %. The error grows with the residue, so the
reference current that H samples against depends on the bus voltage during P4.

Runs with ideal copies of VGR, VCR and VBN for the cells alone did not remove it on the drawn cell,
and the fixture benches had set VCR = VGR - 0.35 V, which differs from the real line. An operating
point at ss_cold with the bus at 1.2 V gives the J and I_ref units 91 mV over V_DSsat and the input
copy 1 mV, and the J cascode is in triode at ss and 125 C, so headroom is thin on both sides.

The cause is not traced and no fix is made. The doubling row and the own row doubling_stored_b1 are
on the pending list with these figures, and the design review keeps it as R3-10.
