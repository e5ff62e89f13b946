* Coupled loop run cut short
.param tref0=12.0000n
