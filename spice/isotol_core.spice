* Isotol analog core: reference, detector, amplifier, comparator and the two window delays

.subckt isotol_core VDD VSS PD RFIN SETTLE DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4
+ COMP FIRE_S FIRE_L BIAS_OK
xbias VDD VSS PD IB_DET IB_AMP IB_CMP IB_DLS IB_DLL BIAS_OK bias
xenvdet VDD VSS PD RFIN VDET VREP IB_DET envdet
xbbamp VDD VSS PD SETTLE VDET VREP VAMP VREF IB_AMP bbamp
xcomp VDD VSS PD SETTLE VAMP COMP IB_CMP comp
xwindow VDD VSS PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_S FIRE_L IB_DLS IB_DLL isotol_window
.ends isotol_core

* WINDOW DELAYS
* The two cells differ only in their ramp capacitor.
.subckt isotol_window VDD VSS PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_S FIRE_L IB_DLS IB_DLL
xdelay_s VDD VSS PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_S IB_DLS delay_cell cunit_l=11.76u
xdelay_l VDD VSS PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_L IB_DLL delay_cell
.ends isotol_window
