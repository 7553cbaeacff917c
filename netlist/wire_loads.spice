* wire_loads: estimated wire capacitance of the long nets outside the drawn column
* metal1 and metal2 at about 0.2 fF/um with fringe
* the drawn column carries its own RBL, WBL and WBLB and its 4.4 um of every wordline
* and of PCH_B, SAE and VREF, so only the runs from the periphery to the array are here

* wordline from its driver to the array edge, about 5 um
.subckt rf_wire_row WL VSS
cwl WL VSS 1f
.ends rf_wire_row

* replica wordline across the sixteen columns, 1.27 to 1.44 fF a column in the column's
* extraction, and the run from its driver
.subckt rf_wire_replica WL VSS
cwl WL VSS 22.6f
.ends rf_wire_replica

* control nets from the periphery to the array edge, about 10 um each
.subckt rf_wire_control PCH_B SAE VREF VSS
cpch PCH_B VSS 2f
csae SAE   VSS 2f
cvref VREF VSS 2f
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

* complement of the latch clock, beside LCLK over the same run
.subckt rf_wire_latch_clock LCLK_B VSS
cl LCLK_B VSS 30f
.ends rf_wire_latch_clock

* VSS_P rail through the periphery, about 400 um
.subckt rf_wire_ground VSSP VSS
cvssp VSSP VSS 80f
.ends rf_wire_ground

* the other 15 columns' share of a wordline or control net, 66 um, where one column is simulated
.subckt rf_wire_columns NET VSS
cnet NET VSS 13f
.ends rf_wire_columns
