AC bench found no lower band edge
=================================

The ac bench first swept from 10 mHz. The pseudo-resistors put f_low at 9.7 mHz at tt and 0.9 mHz
at ss, so the lower -3 dB point lay below the sweep and the bench stopped with no figure. The sweep
now starts at 1 uHz.
