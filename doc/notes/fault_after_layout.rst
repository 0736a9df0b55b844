The first circuit fault went unseen once the ota was drawn
==========================================================

The planted circuit fault tests/cases/short_recycling_stacks.patch cuts every recycling stack of
the ota from four units to one in xschem/sizes.json. While the macro benches simulated the ota's
schematic, the noise row caught it. With the drawn ota in signoff/bioamp.toml every macro bench
simulates the extracted layout, which keeps its four units, so the patched schematic no longer
reaches a simulation and the noise row stays met (signoff run signoff/bioamp.toml, the first run
with the drawn ota).

The entry stays in signoff/bioamp.toml as a listed miss in signoff/pending. The same patch is a
fault of signoff/ota.toml, where LVS of the drawn ota against the patched schematic fails. A second
circuit fault, tests/cases/follower_cc_two_units.patch, plants a slip in the follower, which is
still simulated from its schematic, and the follower's phase margin row catches it.
