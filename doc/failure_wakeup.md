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
window converts wrongly.

The figures below are from the idle core after the 5 us ramp, times counted from the end of the
ramp, with the bias as it was.

| figure | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| VBPC at the end of the ramp | 1.59 V | 1.61 V |
| VBPC within 2% of its final value | 10.2 us | 18.0 us |
| supply current below half of its final value | 9.0 us (49 to 170 uA) | 16.7 us (41 to 141 uA) |
| `bias_up` on the whole core (`t_us`) | 10.2 us | 18.0 us |
| VBPC kick at a bus change, peak | 5.5 mV | 6.0 mV |
| VBPC kick left at the sample instant | 0.78 mV | 1.24 mV |

## Fix

The line now has a driver of its own inside `bias`, a flipped voltage follower around a replica.

- The W4 L4 diode sets the level at an internal node, REPLICA, with two n-units below it. One
  unit carries the diode's own current and the other the follower reference.
- Five W4 L1 follower units, fed by a cascoded p-unit, lift REPLICA by one V_GS to FOLLOW.
- Four matching follower units copy FOLLOW back down onto VBPC at the same current density. Their
  drains meet a cascoded p-unit and a 1 uA diode at SHUNT, and four shunt devices mirror that diode
  4:1 onto the line, which closes the loop with a gain of about 4.
- The bias core's p-cascodes and the driver's own p-cascodes take REPLICA, so the core starts
  without waiting for the line, and a cascode whose gate is high shuts off the follower reference
  (without that the loop latched with VBP at ground).

The line's conductance is about 450 uS at tt. It sinks up to four times the driver's current
(about 20 uA) while it is high, so it follows the bias up during the ramp. The driver adds two
units, 10.6 uA at tt (idle supply 344.4 to 355.0 uA). VBPC sits 10 to 26 mV lower than before,
which moves that much headroom from the cascodes to the units.

| figure | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| VBPC within 2% of its final value | 3.7 us | 6.8 us |
| supply current below half of its final value | 3.8 us | 7.2 us |
| `bias_up` on the whole core (`t_us`) | 5.1 us | 8.6 us |
| VBPC kick at a bus change, peak | 2.0 mV | 5.0 mV |
| VBPC kick left at the sample instant | 0.007 mV | 0.014 mV |

At ss_cold VBPC settles last because the cells' J currents reach VPARK late in the wake-up and the
swing of their IO nodes kicks the line once more.

## What is left

The gate lines of the two V-I converters now set the wake-up time. Their MIM compensation holds
them at the supply through the ramp, and each OTA pulls its line down with 1.5 n-units into about
22 pF plus the gates of the units it drives (53 units on VGR). This takes 4 to 8 us after the
ramp, longest at ss_cold and -40 C. We could not shorten it from the bias or the wiring, so the
wake-up time is stated from the converter itself: on the `wake` bench, the conversion that starts
9.9 us after the supply is final converts correctly at tt, ss_cold and ff_hot, and the one that
starts as the ramp ends does not.
