# The cascode line held the core off after power-up

VBPC sets the gate of every PMOS cascode in the core: the 36 J cascodes of the three memory cells
(which see it as VCR through the strap in vi_ref), the cascodes of the reference and input arrays
and the loads of both OTAs, about 10 pF in all. The first bias drove it with one diode-connected
W4 L4 device and one n-unit, and the bias core's own p-cascodes sat on the same line.

## Case

We ramped the supply from 0 in 5 us with the sequencer idle (every switch open, every cell
parked, the comparator in reset). At the end of the ramp VBPC sat near the supply, every cascode
was off, and the n-unit pulled the line down with a few uA. Because the bias core's own cascodes
were off too, VBP collapsed to ground until the line came down. The core drew about 50 uA for
several microseconds, and only then rose to its operating current. The old `bias_up` bench loaded
the bias with one unit of each kind and did not see this (0.15 us). A conversion started in that
window has neither I_ref nor J to work with.

The figures below are from the idle core after the 5 us ramp, times counted from the end of the
ramp, with the bias as it was. On the new `bias_up` (below) the old bias took 10.2 us at tt and
27 C and 18.0 us at ss_cold.

| figure | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| VBPC at the end of the ramp | 1.59 V | 1.61 V |
| VBPC within 2% of its final value | 10.2 us | 18.0 us |
| supply current below half of its final value | 9.0 us (49 to 170 uA) | 16.7 us (41 to 141 uA) |
| VBPC kick at a bus change, peak | 5.5 mV | 6.0 mV |
| VBPC kick left at the sample instant | 0.78 mV | 1.24 mV |

## Fix

The line now has a driver of its own inside `bias`, a flipped voltage follower around a replica.

- A diode-connected W4.4 L4 device sets the level at an internal node, REPLICA, with two n-units
  below it. One unit carries the diode's own current and the other the follower reference.
- Five W4 L1 follower units, fed by a cascoded p-unit, lift REPLICA by one V_GS to FOLLOW.
- Four matching follower units copy FOLLOW back down onto VBPC at the same current density. Their
  drains meet a cascoded p-unit and a 1 uA diode at SHUNT, and four shunt devices mirror that diode
  4:1 onto the line, which closes the loop with a gain of about 4.
- The bias core's p-cascodes and the driver's own p-cascodes take REPLICA, so the core starts
  without waiting for the line, and a cascode whose gate is high shuts off the follower reference
  (without that the loop latched with VBP at ground).

The line's conductance is about 450 uS at tt. It sinks up to four times the driver's current
(about 20 uA) while it is high, so it follows the bias up during the ramp. The driver adds two
units, about 10.5 uA at tt: `idd` went from 349.7 to 360.0 uA.

The diode is 4.4 um wide, so VBPC stays within 1 mV of its old level at the three corners. As
first drawn (4 um) it sat 12 to 26 mV lower, which gave the input copy 11 mV more margin at
ss_cold but took the same from every cascode. The level is left as it was, so that the change is
dynamic only.

Two cheaper drivers were tried and dropped. Halving the replica branch as well moved VBPC up by
30 mV, because REPLICA takes the difference of three unit currents. Halving the driver alone saved
2.2 uA but overshot by 40% after a kick on a light load at ss_cold.

| figure | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| VBPC within 2% of its final value | 3.6 us | 6.5 us |
| supply current below half of its final value | 3.7 us | 6.8 us |
| VBPC kick at a bus change, peak | 1.8 mV | 4.7 mV |
| VBPC kick left at the sample instant | 0.006 mV | 0.014 mV |

On `bias_up`, which now starts the whole core, the worst of its three starts takes 7.1 us at tt,
8.2 us at ss_cold and 6.2 us at ff_hot over both temperature ends, against 10 us.

The before and after figures come from the schematic leaves of their day (the memory cell's hold
capacitor and the OTA cascodes changed in between).

At ss_cold VBPC settles well after the units because the cells' J currents reach VPARK late in
the wake-up, and the swing of their IO nodes kicks the line once more.

## Headroom

The unit's V_SD and the cascode's V_SD, each against the model's V_DSsat, were read from an
operating point with the bus forced to 1.2 V, every cell and source on the bus and VIN = 0.72 V,
where each unit of the input copy carries its largest current (6.5 uA at ss_cold). The figures
are the same as with the old bias within 1 mV.

| margin over V_DSsat | ss_cold, -40 C | ff_hot, 125 C |
|---|---|---|
| J, I_ref and pedestal units | 91 mV | 259 mV |
| input copy unit | 1 mV | 130 mV |
| J cascode | 223 mV | 104 mV |
| I_ref and input copy cascodes | 170 to 174 mV | 102 to 113 mV |

The input copy unit at ss_cold, at the top of the input range, is at the edge of saturation.
One diode sets the level at every temperature, so the cascodes lose margin as the die warms,
and at ss and 125 C the J cascode is in triode with the bus at 1.2 V. Neither is changed here.

## What is left

The gate lines of the two V-I converters now set the wake-up time. Their MIM compensation holds
them at the supply through the ramp, and each OTA pulls its line down with 1.5 n-units into about
22 pF plus the gates of the units it drives (53 units on VGR). This takes 4 to 8 us after the
ramp, longest at ss_cold and -40 C. We could not shorten it from the bias or the wiring, so the
wake-up time is stated from the converter itself: on the `wake` bench, the conversion that starts
9.9 us after the supply is final converts correctly at tt, ss_cold and ff_hot, and the one that
starts as the ramp ends does not.

The doubling bench at ss_cold moved with the line. With the old bias its worst local slope error
was 0.19% (-40 C) and 0.09% (125 C), with the driver 0.24% and 0.18%, both from the residue that
H stores with b = 1, whose error changed sign. The doubled residue itself improved from 0.07% to
0.02%. The old line's slow kick, still 1.2 mV at the sample instant at ss_cold, most likely
offset part of the stored-residue error, which is open either way.
