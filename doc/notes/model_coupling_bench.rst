The coupling bench counted the OTA's output current as feedback capacitance
===========================================================================

The model bench measures the coupling network by holding every terminal with a source at its
operating point and driving inn. Its first version held ota_out with the same source for the
network and for the OTA, whose inputs load inn. The OTA's transconductance then drove 19.6 uS
into that source, and the feedback branch read as 38.9 pF and a negative conductance of the same
size as gm (model bench, tt).

The OTA's output is now held by a source of its own, so that only the network's branch reaches
the ota_out source. Cf then reads 0.206 pF, Cin 20.6 pF and the rest of the capacitance on inn,
the OTA's gate included, 0.59 pF at tt.
