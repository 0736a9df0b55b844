Follower compensation too small
===============================

With Cc as one 13 um x 13 um unit (0.35 pF), pm_fvf was 34 degrees. Seventeen 10 um x 10 um units
(3.5 pF, 3.06 pF at low capacitance) give 75 degrees at every corner (pm_fvf bench, schematic).
