# First DRC and LVS errors of the drawn interpolator

The first layout failed the kit's DRC deck with four V2.c1 errors. The supply straps ended in a Via2 at the very end of a 0.3 um Metal2 strap, with no endcap. The straps were later replaced by Metal5 straps with full via stacks.

The second layout failed LVS with 103 NMOS and 95 PMOS devices against 64 and 64 merged ones. The Metal1 from each supply column to its rail started 0.1 um beyond the column instead of on it (a sign slip), so no source reached vdd or vss and every finger stood alone. Once the offset pointed into the column, the layout matched. A later LVS run reported out shorted to vdd: the channel's track spacing was added above each track instead of below it, so two tracks touched. Counting the space below each track fixed it.

The same layout failed DRC with M2.d and M3.d (minimum area 0.144 um2) on lone 0.29 um via pads and on a track with a single pin, M2.b notches where a short stub joined two pads, and V2.a and V3.a where two vias sat 30 nm apart. The last came from a dogbone NMOS (w under 0.3 um) whose gate lies 30 nm off the gate of the PMOS above it, so the two stubs of one net missed each other. Lone pads are now 0.29 by 0.5 um, a track is at least 0.69 um long, a short stub is as wide as its pads, and each NMOS is placed by its first gate. DRC has been clean since, with 128 devices and 13 ports matched.

The first version of the layout fault left M1.b notches of 0.045 um, with its probe pad squeezed between two strap columns. The pad now hangs below the strap, and the faulted layout passes DRC and LVS.
