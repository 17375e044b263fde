* core: error amplifier, pass stage and transient gate drive; the drawn unit
.subckt core VIN VSS NBIAS SLP SLPN VREF FB VOUT
xota   VIN VSS NBIAS VREF FB GATE D1 SLPN TAIL ota
xpass  VIN VSS GATE VOUT RZM BST pass
xdrive VIN VSS NBIAS D1 GATE RZM VOUT BST SLP SLPN TAIL drive
.ends core
