* ----------------------------------------------------------------------
* cicar_buf.spice          non-inverting two-stage buffer
* ----------------------------------------------------------------------

.subckt cicar_buf IN OUT VDD VSS wn=4.2 wp=8.4

* wn and wp size the output stage and the first stage is a quarter of it. The
* defaults drive one latch line (six switch cells and 40 fF of wire) in 115 ps
* at tt, and a tenth of them is still the PDK's minimum width.
xmn1   mid   IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w={max(wn/4,0.42)} l=0.15 ad={max(wn/4,0.42)*0.29} as={max(wn/4,0.42)*0.29} pd={2*(max(wn/4,0.42)+0.29)} ps={2*(max(wn/4,0.42)+0.29)} $ fanout 4 into the output stage
xmp1   mid   IN    VDD   VDD   sky130_fd_pr__pfet_01v8  w={max(wp/4,0.42)} l=0.15 ad={max(wp/4,0.42)*0.29} as={max(wp/4,0.42)*0.29} pd={2*(max(wp/4,0.42)+0.29)} ps={2*(max(wp/4,0.42)+0.29)} $ fanout 4 into the output stage
xmn2   OUT   mid   VSS   VSS   sky130_fd_pr__nfet_01v8  w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized for the load by the caller
xmp2   OUT   mid   VDD   VDD   sky130_fd_pr__pfet_01v8  w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ sized for the load by the caller

.ends cicar_buf
