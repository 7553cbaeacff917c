* wire_loads: estimated wire capacitance of the long nets, before extraction
* metal1 and metal2 at about 0.2 fF/um with fringe
* a column is 16 rows of 2.6 um over 8 um of periphery, a row is 16 columns of 4.4 um

* column wires: RBL, WBL and WBLB, about 50 um each
.subckt rf_wire_column RBL WBL WBLB VSS
crbl  RBL  VSS 10f
cwbl  WBL  VSS 10f
cwblb WBLB VSS 10f
.ends rf_wire_column

* wordline across 16 columns, about 70 um
.subckt rf_wire_row WL VSS
cwl WL VSS 14f
.ends rf_wire_row

* control nets across the array, about 80 um each
.subckt rf_wire_control PCH_B SAE VREF VSS
cpch PCH_B VSS 16f
csae SAE   VSS 16f
cvref VREF VSS 16f
.ends rf_wire_control

* WL_EN branch over eight rows, about 25 um
.subckt rf_wire_enable WL_EN VSS
cen WL_EN VSS 5f
.ends rf_wire_enable

* internal clock to the latches, buffers and chain, about 150 um
.subckt rf_wire_clock GCLK LCLK VSS
cg GCLK VSS 20f
cl LCLK VSS 30f
.ends rf_wire_clock

* VSS_P rail through the periphery, about 400 um
.subckt rf_wire_ground VSSP VSS
cvssp VSSP VSS 80f
.ends rf_wire_ground
