* an inductor, which extraction never writes

.subckt coil A Y VGND VPWR
C0 Y VGND 0.1f
L0 A Y 1n
.ends
