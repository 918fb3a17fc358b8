* a .subckt that ends without .ends

.subckt open A Y VGND VPWR
C0 Y VGND 0.1f
C1 Y VPWR 0.2f
