* Ports of the small test cells
.subckt pins_two A VPWR
+ VGND
X1 A VPWR VGND dummy
.ends

.subckt pins_one A B VPWR VGND
.ends

.subckt pins_between A VPWR VGND w=1
.ends
