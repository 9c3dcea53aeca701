* noumac column

.include spice/noumac_front.spice

.subckt noumac_column VDD VSS IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY

* enable buffer
XENB1 ENN EN VDD VSS sg13g2_inv_1
XENB2 ENI ENN VDD VSS sg13g2_inv_1

* reset synchronizer, cleared while EN is low
XRHI RHI VDD VSS sg13g2_tiehi
XRS1 RS1 CLK RHI ENI VDD VSS sg13g2_dfrbpq_1
XRS2 RSTN CLK RS1 ENI VDD VSS sg13g2_dfrbpq_1

* switched supply for the controller, row inverters and write drivers
XHDR VDD VDDL ENN VSS cim_header

* controller
XCTL CLK RSTN START CMP RSTI_L INTEG_L DISCH_L CMPEN_L AZ_L READY_L VALID_L
+ CODE5_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L VDDL VSS cim_control

* isolation of every controller output while EN is low
XISO0 RSTI RSTI_L ENI VDD VSS sg13g2_and2_1
XISO1 INTEG INTEG_L ENI VDD VSS sg13g2_and2_1
XISO2 DISCH DISCH_L ENI VDD VSS sg13g2_and2_1
XISO3 CMPEN CMPEN_L ENI VDD VSS sg13g2_and2_1
XISO4 READY READY_L ENI VDD VSS sg13g2_and2_1
XISO5 VALID VALID_L ENI VDD VSS sg13g2_and2_1
XISO6 CODE5 CODE5_L ENI VDD VSS sg13g2_and2_1
XISO7 CODE4 CODE4_L ENI VDD VSS sg13g2_and2_1
XISO8 CODE3 CODE3_L ENI VDD VSS sg13g2_and2_1
XISO9 CODE2 CODE2_L ENI VDD VSS sg13g2_and2_1
XISO10 CODE1 CODE1_L ENI VDD VSS sg13g2_and2_1
XISO11 CODE0 CODE0_L ENI VDD VSS sg13g2_and2_1
XISO12 AZ AZ_L ENI VDD VSS sg13g2_and2_1

* weights, unit branches, reference, bias, mirror, integrator and comparator
XFRONT X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD IBIAS ENI ENN INTEG RSTI DISCH CMPEN AZ CMP VDD VDDL VSS noumac_front

* wire loads between the blocks
XWCMP CMP VSS cparasitic C=3f
XWVDDL VDDL VSS cparasitic C=20f
XWCLK CLK VSS cparasitic C=10f
.ends noumac_column
