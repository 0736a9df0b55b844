Comparator output on long tracks moved the low window edge
==========================================================

The first drawing of the detector grouped the devices by type, one row of nmos and one of pmos
after another, and took every net that left its row down a metal4 bus on the left side. It passed
DRC and LVS, but ``signoff run signoff/detector.toml`` met the window row by 1.2 mV at ff, where
the schematic gives 18.9 mV. Two faults of the wiring caused it.

The low comparator's output inside_low reached tracks in four channels and the bus, and carried
75.6 fF of wiring beside CLO (about 54 fF). Its load stack drives it with a few nanoamperes, so
the trip came later on the ramp, and the low edge read vref - 484.6 mV against vref - 470.5 mV on
the schematic, 4.8 mV from the follower's clip. With the wiring of inside_low alone taken out of
the extracted ff deck, the edge was back at vref - 468.1 mV.

ibias ran beside outside along a channel, with 2.6 fF between them. When the high comparator
tripped, outside kicked ibias, the bias block passed the kick on to the follower through ifvf,
and the follower's gain dipped below 0.5 for a moment. The bench read that dip as the clip, at
vref + 376 mV, 1.2 mV past the high edge. Without that one capacitor the clip read
vref + 469 mV, as on the schematic.

Each comparator's mirror, output gates and anti-chatter MIM now sit in the row of its pair, so
inside_low and outside_high each need one track (26 fF and 15 fF of wiring). Nets that leave
their row rise on metal4 near their devices, and the track of ibias runs between those of vss
and vdd. ibias then sees under 1 fF to any switching net, and the window row is met by 14.1 mV
at ff.
