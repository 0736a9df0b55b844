MIM array left three columns of CL floating
===========================================

The load capacitor CL is drawn by the kit's generator as one cap_mim_m3_1 array of four columns
and two rows of 22.5 um x 22.5 um units. The generator joins the top plates and the bottom
plates only down each column, so with the out strap landing on one column the first extraction
left the other top plates on nets of their own. LVS reported one cap_mim_m3_1 top plate on an
unmatched net, and ota_ol on the extracted netlist failed its operating point with a singular
matrix at that node (signoff/ota.toml, first run of the drawn ota).

The top-level script now joins the four top-plate stubs with a metal4 bar above the array, which
the out strap reaches, and bridges the bottom plates across the three column gaps on metal3. LVS
then matched 64 devices and 8 ports.
