Anti-chatter MIM units in a row broke capm.11
=============================================

CLO and CHO are drawn in the device rows, each with its bottom plate leaving to the right on
metal3. Magic's full rules reported capm.11 (1.34 um from a MIM top plate to unrelated metal3)
on the first drawing: CHO's top plate stood 0.75 um from CLO's bottom-plate exit, and both top
plates stood 1.1 um above the top track of the channel below. Metal3 of another cell counts as
unrelated even where it carries the same net.

Each unit now keeps 1.5 um from its neighbour beyond the exit, and sits 1.2 um above the row's
bottom line, which leaves more than 2 um to the tracks below. Both decks then reported no error.
