* a capacitor value with a stray character

.subckt smudge A Y VGND VPWR
C0 Y VGND 0.1f
C1 Y VPWR 0.0x5f
.ends
