# Hold capacitor too close to the IO track

The first placement put the 16 x 16 um MIM plate 1.0 um above the IO track. The kit keeps capm
1.34 um from any unrelated metal3 (capm.11), so the capacitor was moved up by 0.5 um, where it
still overlaps only the PMOS row and the lowest J row. The stacked via that ties the bottom
plate's metal4 strip to the memory device's ring also left a metal3 pad of 0.12 um², against a
minimum area of 0.24 um², and the pad is now 0.5 x 0.5 um.
