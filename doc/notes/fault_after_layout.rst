The first circuit fault went unseen once the ota was drawn
==========================================================

The planted circuit fault tests/cases/short_recycling_stacks.patch cuts every recycling stack of
the ota from four units to one in xschem/sizes.json. While the macro benches simulated the ota's
schematic, the noise row caught it. With the drawn ota in signoff/bioamp.toml every macro bench
simulates the extracted layout, whose mirror script then drew four units a stack whatever the
size table said, so the patched schematic no longer reached a simulation and the noise row stayed
met (make test on commit 73ae743, where the fault stood as a listed miss).

The mirror script now reads the number of units in series from the size table, as the schematic
does, and the fault's build redraws the layout. With the patch the drawn ota has one unit a
stack, its extraction matches the patched schematic, and the noise bench reads 7.27 uVrms at tt
(signoff sim of the noise bench on a patched copy, extracted ota). The same patch is also a fault
of signoff/ota.toml with the layout left as drawn, and LVS refuses it there. The patched layout
is not DRC clean (LU.2 in the wide empty ring of a one-unit array), which matters only in the
copy.
