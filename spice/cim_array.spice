* Weight array and row inverters
* Written by scripts/write_array.py; edit that script, not this file.

.subckt cim_array X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15 BLW BLWB VDD VDDL VSS

* row 0
XC0 WL0 BLW BLWB Q0 QB0 VDD VSS cim_bitcell
XI0 XB0 X0 VDDL VSS sg13g2_inv_1

* row 1
XC1 WL1 BLW BLWB Q1 QB1 VDD VSS cim_bitcell
XI1 XB1 X1 VDDL VSS sg13g2_inv_1

* row 2
XC2 WL2 BLW BLWB Q2 QB2 VDD VSS cim_bitcell
XI2 XB2 X2 VDDL VSS sg13g2_inv_1

* row 3
XC3 WL3 BLW BLWB Q3 QB3 VDD VSS cim_bitcell
XI3 XB3 X3 VDDL VSS sg13g2_inv_1

* row 4
XC4 WL4 BLW BLWB Q4 QB4 VDD VSS cim_bitcell
XI4 XB4 X4 VDDL VSS sg13g2_inv_1

* row 5
XC5 WL5 BLW BLWB Q5 QB5 VDD VSS cim_bitcell
XI5 XB5 X5 VDDL VSS sg13g2_inv_1

* row 6
XC6 WL6 BLW BLWB Q6 QB6 VDD VSS cim_bitcell
XI6 XB6 X6 VDDL VSS sg13g2_inv_1

* row 7
XC7 WL7 BLW BLWB Q7 QB7 VDD VSS cim_bitcell
XI7 XB7 X7 VDDL VSS sg13g2_inv_1

* row 8
XC8 WL8 BLW BLWB Q8 QB8 VDD VSS cim_bitcell
XI8 XB8 X8 VDDL VSS sg13g2_inv_1

* row 9
XC9 WL9 BLW BLWB Q9 QB9 VDD VSS cim_bitcell
XI9 XB9 X9 VDDL VSS sg13g2_inv_1

* row 10
XC10 WL10 BLW BLWB Q10 QB10 VDD VSS cim_bitcell
XI10 XB10 X10 VDDL VSS sg13g2_inv_1

* row 11
XC11 WL11 BLW BLWB Q11 QB11 VDD VSS cim_bitcell
XI11 XB11 X11 VDDL VSS sg13g2_inv_1

* row 12
XC12 WL12 BLW BLWB Q12 QB12 VDD VSS cim_bitcell
XI12 XB12 X12 VDDL VSS sg13g2_inv_1

* row 13
XC13 WL13 BLW BLWB Q13 QB13 VDD VSS cim_bitcell
XI13 XB13 X13 VDDL VSS sg13g2_inv_1

* row 14
XC14 WL14 BLW BLWB Q14 QB14 VDD VSS cim_bitcell
XI14 XB14 X14 VDDL VSS sg13g2_inv_1

* row 15
XC15 WL15 BLW BLWB Q15 QB15 VDD VSS cim_bitcell
XI15 XB15 X15 VDDL VSS sg13g2_inv_1

* write bitlines along the column
XWBLW BLW VSS cparasitic C=15f
XWBLWB BLWB VSS cparasitic C=15f
.ends cim_array
