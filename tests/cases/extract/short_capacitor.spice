* a capacitor with one node and its value only

.subckt short A Y VGND VPWR
C0 Y VGND 0.1f
C1 Y 0.2f
.ends
