Wide-swing replica left V_DS1 too small
=======================================

A diode replica of a quarter of the cascode's W/L set the source's V_DS to only 40 to 60 mV,
because the cascode runs in weak inversion, where that ratio gives far less than a V_DSsat.

VCN now comes from a chain of L = 1 um devices with the cascode's threshold, at 400 nA. V_DS1 is
0.162 V at tt, 0.149 V at ss_cold and 0.181 V at ff_hot at a bitline of 0.35 V.
