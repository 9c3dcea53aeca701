* Weight array and unit branches
* Written by scripts/write_array.py; edit that script, not this file.

.subckt cim_array X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLW BLWB VBN VCN VDD VDDL VSS

* row 0
XC0 WL0 BLW BLWB Q0 QB0 VDD VSS cim_bitcell
XI0 XB0 X0 VDDL VSS sg13g2_inv_1
XB0 BL X0 XB0 Q0 QB0 VBN VCN VSS cim_branch

* row 1
XC1 WL1 BLW BLWB Q1 QB1 VDD VSS cim_bitcell
XI1 XB1 X1 VDDL VSS sg13g2_inv_1
XB1 BL X1 XB1 Q1 QB1 VBN VCN VSS cim_branch

* row 2
XC2 WL2 BLW BLWB Q2 QB2 VDD VSS cim_bitcell
XI2 XB2 X2 VDDL VSS sg13g2_inv_1
XB2 BL X2 XB2 Q2 QB2 VBN VCN VSS cim_branch

* row 3
XC3 WL3 BLW BLWB Q3 QB3 VDD VSS cim_bitcell
XI3 XB3 X3 VDDL VSS sg13g2_inv_1
XB3 BL X3 XB3 Q3 QB3 VBN VCN VSS cim_branch

* row 4
XC4 WL4 BLW BLWB Q4 QB4 VDD VSS cim_bitcell
XI4 XB4 X4 VDDL VSS sg13g2_inv_1
XB4 BL X4 XB4 Q4 QB4 VBN VCN VSS cim_branch

* row 5
XC5 WL5 BLW BLWB Q5 QB5 VDD VSS cim_bitcell
XI5 XB5 X5 VDDL VSS sg13g2_inv_1
XB5 BL X5 XB5 Q5 QB5 VBN VCN VSS cim_branch

* row 6
XC6 WL6 BLW BLWB Q6 QB6 VDD VSS cim_bitcell
XI6 XB6 X6 VDDL VSS sg13g2_inv_1
XB6 BL X6 XB6 Q6 QB6 VBN VCN VSS cim_branch

* row 7
XC7 WL7 BLW BLWB Q7 QB7 VDD VSS cim_bitcell
XI7 XB7 X7 VDDL VSS sg13g2_inv_1
XB7 BL X7 XB7 Q7 QB7 VBN VCN VSS cim_branch

* row 8
XC8 WL8 BLW BLWB Q8 QB8 VDD VSS cim_bitcell
XI8 XB8 X8 VDDL VSS sg13g2_inv_1
XB8 BL X8 XB8 Q8 QB8 VBN VCN VSS cim_branch

* row 9
XC9 WL9 BLW BLWB Q9 QB9 VDD VSS cim_bitcell
XI9 XB9 X9 VDDL VSS sg13g2_inv_1
XB9 BL X9 XB9 Q9 QB9 VBN VCN VSS cim_branch

* row 10
XC10 WL10 BLW BLWB Q10 QB10 VDD VSS cim_bitcell
XI10 XB10 X10 VDDL VSS sg13g2_inv_1
XB10 BL X10 XB10 Q10 QB10 VBN VCN VSS cim_branch

* row 11
XC11 WL11 BLW BLWB Q11 QB11 VDD VSS cim_bitcell
XI11 XB11 X11 VDDL VSS sg13g2_inv_1
XB11 BL X11 XB11 Q11 QB11 VBN VCN VSS cim_branch

* row 12
XC12 WL12 BLW BLWB Q12 QB12 VDD VSS cim_bitcell
XI12 XB12 X12 VDDL VSS sg13g2_inv_1
XB12 BL X12 XB12 Q12 QB12 VBN VCN VSS cim_branch

* row 13
XC13 WL13 BLW BLWB Q13 QB13 VDD VSS cim_bitcell
XI13 XB13 X13 VDDL VSS sg13g2_inv_1
XB13 BL X13 XB13 Q13 QB13 VBN VCN VSS cim_branch

* row 14
XC14 WL14 BLW BLWB Q14 QB14 VDD VSS cim_bitcell
XI14 XB14 X14 VDDL VSS sg13g2_inv_1
XB14 BL X14 XB14 Q14 QB14 VBN VCN VSS cim_branch

* row 15
XC15 WL15 BLW BLWB Q15 QB15 VDD VSS cim_bitcell
XI15 XB15 X15 VDDL VSS sg13g2_inv_1
XB15 BL X15 XB15 Q15 QB15 VBN VCN VSS cim_branch

* wire loads along the column
XWBL BL VSS cparasitic C=20f
XWBLW BLW VSS cparasitic C=15f
XWBLWB BLWB VSS cparasitic C=15f
XWVBN VBN VSS cparasitic C=15f
XWVCN VCN VSS cparasitic C=15f
.ends cim_array
