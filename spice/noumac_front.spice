* noumac front end

.include spice/cim_array.spice
.include spice/cim_core.spice

.subckt noumac_front X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD IBIAS EN ENB INTEG RSTI DISCH CMPEN AZ CMP VDD VDDL VSS

* write drivers
* Sized to write all sixteen rows at once at ff_hot; buf_2 and inv_2 lost to the cells there.
XWD1 BLW WD VDDL VSS sg13g2_buf_8
XWD2 BLWB WD VDDL VSS sg13g2_inv_8

* weights and row inverters
XARR X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15
+ BLW BLWB VDD VDDL VSS cim_array

* unit branches, reference array and bias
XCORE BL VINT X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ IBIAS EN ENB VBN VCN VRST DISCH VDD VSS cim_core

* mirror, integrator and comparator
XINT BL VINT INTEG RSTI VBN VCN VRST VDD VSS cim_integrator
XCMP VINT VRST CMP CMPEN AZ VBN VCN VDD VSS cim_comparator

* wire loads between the blocks
XWBL BL VSS cparasitic C=10f
XWVINT VINT VSS cparasitic C=10f
XWVRST VRST VSS cparasitic C=10f
.ends noumac_front
