* Coupled loop run without its waveforms
.param tref0=12.0000n
