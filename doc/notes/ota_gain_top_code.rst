OTA gain at the top trim code
=============================

With 2 um wide units in the recycling sink stacks, the DC gain fell to 85.7 dB at ff with trim
code 15, because the larger tail current left the sinks short of drain voltage. Widening the units
to 2.5 um keeps gm/Id at 7.7/V or less and brings the gain back to 88.9 dB there (ota_ol bench
rerun at code 15, schematic). The project's row is judged at code 7, where the ota_ol bench
gives 92.9 dB at tt (schematic).
