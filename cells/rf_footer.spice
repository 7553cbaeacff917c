* rf_footer: periphery ground switch, a weak finger for the wake ramp and the main switch
.subckt rf_footer WEAK_ON MAIN_ON VSSP VSS

* weak finger
* 4 um: VSS_P under 0.1 V within one cycle at ss cold, inrush under 5 mA at ff cold
xweak VSSP WEAK_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch
* 40 fingers of 5 um: VSS_P bounce under 50 mV during an access at ss cold
xmain VSSP MAIN_ON VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.0 as=30.0 pd=212 ps=212
.ends rf_footer
