* ulox_tap: well tap, no devices. Its p-tap joins the substrate to VGND and its n-tap joins the
* nwell to VPWR, so the bodies are the rails here and have no ports of their own.
* Schematic source, written apart from the layout (never generated from it).
.SUBCKT ulox_tap VGND VPWR
.ENDS
