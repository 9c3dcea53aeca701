* Drawn core of the column

* The 16 unit branches without their 6T cells, the reference array and the bias
* generator, as layout/cim_core.tcl draws them in one cell.

.subckt cim_core BL VINT
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ IBIAS EN ENB VBN VCN VRST DISCH VDD VSS

* unit branches, one for each row
XB0 BL X0 XB0 Q0 QB0 VBN VCN VSS cim_branch
XB1 BL X1 XB1 Q1 QB1 VBN VCN VSS cim_branch
XB2 BL X2 XB2 Q2 QB2 VBN VCN VSS cim_branch
XB3 BL X3 XB3 Q3 QB3 VBN VCN VSS cim_branch
XB4 BL X4 XB4 Q4 QB4 VBN VCN VSS cim_branch
XB5 BL X5 XB5 Q5 QB5 VBN VCN VSS cim_branch
XB6 BL X6 XB6 Q6 QB6 VBN VCN VSS cim_branch
XB7 BL X7 XB7 Q7 QB7 VBN VCN VSS cim_branch
XB8 BL X8 XB8 Q8 QB8 VBN VCN VSS cim_branch
XB9 BL X9 XB9 Q9 QB9 VBN VCN VSS cim_branch
XB10 BL X10 XB10 Q10 QB10 VBN VCN VSS cim_branch
XB11 BL X11 XB11 Q11 QB11 VBN VCN VSS cim_branch
XB12 BL X12 XB12 Q12 QB12 VBN VCN VSS cim_branch
XB13 BL X13 XB13 Q13 QB13 VBN VCN VSS cim_branch
XB14 BL X14 XB14 Q14 QB14 VBN VCN VSS cim_branch
XB15 BL X15 XB15 Q15 QB15 VBN VCN VSS cim_branch

* reference array, steered onto VINT while DISCH is high
XREF VINT DISCH VBN VCN VDD VSS cim_reference

* bias generator
XBIAS IBIAS EN ENB VBN VCN VRST VDD VSS cim_bias
.ends
