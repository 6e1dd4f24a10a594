* ----------------------------------------------------------------------
* cicar_inv.spice          sized inverter for clock and sampling drivers
* ----------------------------------------------------------------------

.subckt cicar_inv IN OUT VDD VSS wn=1 wp=2

* High-Vt PMOS keeps the powered-down leakage at ff in the nanoamperes.

xmn  OUT  IN  VSS  VSS  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized for the load by the caller
xmp  OUT  IN  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice wn for equal edges

.ends cicar_inv
