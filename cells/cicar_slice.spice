* ----------------------------------------------------------------------
* cicar_slice.spice       quantizer slice with offset calibration
* ----------------------------------------------------------------------
.subckt cicar_slice INP INN VBN LATCH ARM_A ARM_B ARM_C ARM_D ARM_CAL CLR CLRC
+ PCHG PDMP RSTI VREFP VREFN VCM D1_A D0_A D1_B D0_B D1_C D0_C D1_D D0_D
+ VDDA VSSA

* ---- amplifier and comparator ------------------------------------------
XPRE INP INN PREP PREN INTP INTN VBN VDDA VSSA cicar_preamp
XCMP PREP PREN LATCH CP CN VDDA VSSA cicar_comp

* ---- step latches ------------------------------------------------------
XLA CP CN ARM_A CLR D1_A D0_A VDDA VSSA cicar_latch
XLB CP CN ARM_B CLR D1_B D0_B VDDA VSSA cicar_latch
XLC CP CN ARM_C CLR D1_C D0_C VDDA VSSA cicar_latch
XLD CP CN ARM_D CLR D1_D D0_D VDDA VSSA cicar_latch

* ---- calibration -------------------------------------------------------
XLCAL CP CN ARM_CAL CLRC CD1 CD0 VDDA VSSA cicar_latch
XINT CD1 CD0 PCHG PDMP RSTI VREFP VREFN VCM INTP INTN VDDA VSSA cicar_calint

.ends cicar_slice
